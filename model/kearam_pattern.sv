// =============================================================================
// kearam_pattern.sv
// Long random access pattern on the real-number model
// =============================================================================

`timescale 1ns/1ps

module kearam_pattern;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  real period_ns = 10.0;
  int  accesses  = 10000;
  int  seed      = 1;

  localparam real INPUT_DELAY_NS = 1.0;   // after the edge, past the 0.5 ns hold
  localparam real WAKE_NS        = 5.0;   // ce rises this long after an idle edge
  localparam real SAMPLE_NS      = 0.01;  // dout sampled this long before an edge
  localparam real RESET_END_NS   = 2.0;

  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("accesses=%d",  accesses));
    void'($value$plusargs("seed=%d",      seed));
  end

  // ---------------------------------------------------------------------------
  // Macro
  // ---------------------------------------------------------------------------

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce    = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  addr  = '0;
  logic [15:0] din   = '0;
  logic [15:0] dout;

  kearam_model dut (.*);

  always #(period_ns / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Operations
  // ---------------------------------------------------------------------------

  typedef enum {READ, WRITE, IDLE} kind_t;

  kind_t       kind;
  kind_t       last_kind       = IDLE;
  logic [3:0]  address         = '0;
  logic [15:0] data;
  int          pending_reads   = 0;
  logic [3:0]  pending_address = '0;
  int          idle_left       = 0;
  int          done            = 0;
  int          draw;

  logic [15:0] reference [16];
  logic [15:0] expected;
  int unsigned reads    = 0;
  int unsigned writes   = 0;
  int unsigned idles    = 0;
  int unsigned errors   = 0;
  real         edge_ns  = 0.0;
  real         observed = 0.0;

  // Inputs for the next edge, set INPUT_DELAY_NS after the current one
  task automatic apply();
    ce   = (kind != IDLE);
    we   = (kind == WRITE);
    addr = address;
    din  = data;
  endtask

  // dout is checked just before every edge. After a read it must hold the
  // word read, after any other cycle what it held before.
  logic [15:0] held = '0;

  task automatic check();
    if (last_kind == READ ? dout !== expected : dout !== held) begin
      errors++;
      if (errors <= 10)
        $display("wrong dout before %0.1f ns: %h, expected %h",
                 $realtime + SAMPLE_NS, dout, last_kind == READ ? expected : held);
    end
    held = dout;
  endtask

  // Latest dout change after each edge
  always @(dout) if ($realtime - edge_ns > observed && edge_ns > 0.0) observed = $realtime - edge_ns;

  // ---------------------------------------------------------------------------
  // Pattern
  // ---------------------------------------------------------------------------


  initial begin
    void'($urandom(seed));
    for (int word = 0; word < 16; word++) reference[word] = '0;
    expected = '0;

    // reset, then a first edge with ce low
    #(RESET_END_NS) rst_n = 1'b1;
    @(posedge clk);
    edge_ns = $realtime;

    while (done < accesses) begin
      // this cycle's operation
      if (idle_left > 0) begin
        kind = IDLE;
        idle_left--;
      end else if (pending_reads > 0) begin
        kind    = READ;
        address = pending_address;
        pending_reads--;
      end else begin
        draw    = $urandom_range(99);
        address = $urandom_range(15);
        if (draw < 45)      kind = READ;
        else if (draw < 88) kind = WRITE;
        else begin
          kind      = IDLE;
          idle_left = (draw < 97) ? 0 : $urandom_range(20);
        end
      end
      data = $urandom_range(16'hffff);

      // inputs after the hold; ce a wake time after an idle edge
      #(INPUT_DELAY_NS);
      if (kind != IDLE && last_kind == IDLE) #(WAKE_NS - INPUT_DELAY_NS);
      apply();

      // dout before the edge holds what the last read gave
      #(edge_ns + period_ns - SAMPLE_NS - $realtime);
      check();

      // edge: the reference takes a write at once
      @(posedge clk);
      edge_ns = $realtime;
      case (kind)
        WRITE: begin
          reference[address] = data;
          writes++;
          done++;
          if ($urandom_range(99) < 50) begin
            pending_address = address;
            pending_reads   = ($urandom_range(99) < 30) ? 2 : 1;
          end
        end
        READ: begin
          expected = reference[address];
          reads++;
          done++;
        end
        IDLE: idles++;
      endcase
      last_kind = kind;
    end

    #(period_ns - SAMPLE_NS);
    check();
    report();
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Figures
  // ---------------------------------------------------------------------------

  task automatic report();
    $display("access_ns = %0.4f", dut.t_access_ns());
    $display("observed_access_ns = %0.4f", observed);
    $display("write_ns = %0.4f", dut.t_write_ns);
    $display("leakage0_na = %0.4g", dut.leak0_na);
    $display("leakage1_na = %0.4g", dut.leak1_na);
    $display("standby_na_bit = %0.4g", dut.standby_na_bit());
    $display("reads = %0d", reads);
    $display("writes = %0d", writes);
    $display("idles = %0d", idles);
    $display("short_writes = %0d", dut.short_writes);
    $display("lost_reads = %0d", dut.lost_reads);
    $display("accesses = %0d", reads + writes);
    $display("errors = %0d", errors);
  endtask

endmodule
