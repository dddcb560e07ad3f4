// =============================================================================
// kearam_logic_tb.sv
// Self-checking random bench of the controller in the model
// =============================================================================

`timescale 1ns/1ps

module kearam_logic_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  real period_ns = 10.0;
  int  steps     = 50000;
  int  seed      = 11;

  localparam real INPUT_DELAY_NS = 1.0;    // past the 0.5 ns input hold
  localparam real WAKE_NS        = 5.0;    // ce after the edge that starts standby
  localparam real EARLY_WAKE_NS  = 1.0;    // earliest ce after a later standby edge
  localparam real RESET_AT_NS    = 3.3;    // rst_n falls within a cycle
  localparam real RELEASE_NS     = 2.0;    // and rises this long after an edge
  localparam real SETTLE_NS      = 0.001;  // checks wait out zero-delay races
  localparam int  SHOWN          = 20;

  initial begin
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("steps=%d",     steps));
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

  wire        rd_en  = dut.u_ctrl.rd_en;
  wire        wr_en  = dut.u_ctrl.wr_en;
  wire [3:0]  addr_q = dut.u_ctrl.addr_q;
  wire [15:0] din_q  = dut.u_ctrl.din_q;
  wire        iso_n  = dut.u_ctrl.iso_n;
  wire        enabled = rd_en | wr_en;

  // ---------------------------------------------------------------------------
  // Failures
  // ---------------------------------------------------------------------------

  int unsigned failures = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endfunction

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------

  // Each rising edge is classed from the pins as the macro sees them. A
  // write enters the reference at its edge, a read sets the word that dout
  // must show at the next edge, and every other cycle must leave dout alone.
  typedef enum {RESET, STANDBY, READ, WRITE} cycle_t;

  cycle_t      cycle_kind = RESET;
  real         edge_ns    = 0.0;
  logic [15:0] reference [16];
  logic [15:0] known      = '1;
  logic [3:0]  written_at = '0;
  logic [15:0] expected   = '0;
  logic        expect_known = 1'b1;
  logic [15:0] held       = '0;
  logic        in_standby = 1'b0;
  logic        started    = 1'b0;

  initial for (int word = 0; word < 16; word++) reference[word] = '0;

  always @(posedge clk) begin
    if (cycle_kind == READ) begin
      if (expect_known && dout !== expected) fail($sformatf("read gave %h, expected %h", dout, expected));
      held = dout;
    end else if (dout !== held) begin
      fail($sformatf("dout %h did not hold %h", dout, held));
      held = dout;
    end

    // the replica has ended the last read before this edge
    expect_that(rd_en === 1'b0, "rd_en still high at the next edge");

    edge_ns = $realtime;
    if (!rst_n)         cycle_kind = RESET;
    else if (!ce)       cycle_kind = STANDBY;
    else if (we)        cycle_kind = WRITE;
    else                cycle_kind = READ;

    case (cycle_kind)
      WRITE: begin
        reference[addr] = din;
        known[addr]     = 1'b1;
        written_at      = addr;
      end
      READ: begin
        expected     = reference[addr];
        expect_known = known[addr];
      end
      STANDBY: in_standby = 1'b1;
      default: ;
    endcase
  end

  always @(posedge ce or negedge rst_n) in_standby = 1'b0;

  // rst_n clears dout at once and drops a read in flight. A write pulse it
  // cuts short leaves its word undefined until the next write.
  always @(negedge rst_n) begin
    if (cycle_kind == WRITE && $realtime - edge_ns < period_ns / 2.0) known[written_at] = 1'b0;
    cycle_kind = RESET;
    held       = '0;
    #(SETTLE_NS);
    if (dout !== '0) fail($sformatf("dout %h not cleared by rst_n", dout));
  end

  // dout moves only in a read cycle, or to 0 under rst_n
  always @(dout) begin
    if (rst_n && !(cycle_kind == READ && $realtime - edge_ns < period_ns))
      fail($sformatf("dout moved to %h outside a read", dout));
  end

  // ---------------------------------------------------------------------------
  // Controller protocol
  // ---------------------------------------------------------------------------
  // The checks start when rst_n first rises, since zero-delay simulation
  // clears t_neg only at the first falling edge, where the cells' clear is
  // level-sensitive. The reset test judges the outputs once reset has acted.

  real rise_ns = 0.0;

  always @(posedge rst_n) started = 1'b1;

  function automatic void expect_that(logic holds, string message);
    if (started && holds !== 1'b1) fail(message);
  endfunction

  always @(posedge enabled) rise_ns = $realtime;

  always @(rd_en or wr_en) begin
    #(SETTLE_NS);
    expect_that(!(rd_en === 1'b1 && wr_en === 1'b1), "rd_en and wr_en high together");
    expect_that(enabled === 1'b0 || !(in_standby || !rst_n || !iso_n), "enable high in standby or reset");
  end

  // wr_en rises at the edge of a write cycle and falls at the next falling
  // edge, so it is high exactly in the write cycle's high phase.
  always @(posedge wr_en) begin
    #(SETTLE_NS);
    expect_that(clk === 1'b1 && cycle_kind == WRITE && $realtime - edge_ns < period_ns / 2.0,
                "wr_en rose outside a write cycle's high phase");
  end

  always @(posedge clk) begin
    #(SETTLE_NS);
    expect_that(wr_en === (cycle_kind == WRITE), $sformatf("wr_en %b at the edge of a %s cycle", wr_en, cycle_kind.name()));
    expect_that(cycle_kind != STANDBY || enabled === 1'b0, "enable high at a standby edge");
  end

  always @(negedge clk) begin
    #(SETTLE_NS);
    expect_that(wr_en === 1'b0, "wr_en high after the falling edge");
  end

  // addr_q holds while an enable is high. A change at the enable's own rise
  // is the edge that starts the access, and a clear takes the enable down.
  always @(addr_q) begin
    real change_ns;
    change_ns = $realtime;
    #(SETTLE_NS);
    expect_that(enabled === 1'b0 || rise_ns == change_ns, "addr_q moved while an enable was high");
  end

  // din_q moves at the edge of a write cycle, to din, or to 0 when cleared
  always @(din_q) begin
    real  change_ns;
    logic write_edge;
    change_ns  = $realtime;
    write_edge = (cycle_kind == WRITE && change_ns == edge_ns);
    #(SETTLE_NS);
    if (write_edge)
      expect_that(din_q === din, $sformatf("din_q took %h for din %h", din_q, din));
    else if (rst_n && iso_n)
      expect_that(1'b0, "din_q moved outside the edge of a write cycle");
    else
      expect_that(din_q === '0, $sformatf("din_q cleared to %h", din_q));
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Each step starts and ends at a rising edge.

  typedef enum {DO_READ, DO_WRITE, DO_IDLE, DO_STANDBY, DO_RESET} step_t;

  step_t       step;
  step_t       last_step     = DO_IDLE;
  int          pending_reads = 0;
  logic [3:0]  written       = '0;
  int          draw;

  int unsigned reads         = 0;
  int unsigned writes        = 0;
  int unsigned idles         = 0;
  int unsigned standbys      = 0;
  int unsigned resets        = 0;
  int unsigned reads_written = 0;

  task automatic random_pins();
    we   = $urandom_range(1);
    addr = $urandom_range(15);
    din  = $urandom_range(16'hffff);
  endtask

  // Pins for the next edge. After standby, ce rises a wake time after the
  // last standby edge.
  task automatic access(logic write, logic [3:0] address, real wake_ns);
    #(INPUT_DELAY_NS);
    we   = write;
    addr = address;
    din  = $urandom_range(16'hffff);
    if (wake_ns > INPUT_DELAY_NS) #(wake_ns - INPUT_DELAY_NS);
    ce = 1'b1;
    @(posedge clk);
  endtask

  // ce low for some edges, the other pins at random
  task automatic standby(int edges);
    #(INPUT_DELAY_NS);
    ce = 1'b0;
    random_pins();
    @(posedge clk);
    repeat (edges - 1) begin
      #(INPUT_DELAY_NS);
      random_pins();
      @(posedge clk);
    end
  endtask

  // rst_n low within a cycle for two to four edges, every pin at random,
  // then released after an edge
  task automatic pulse_reset();
    #(RESET_AT_NS);
    rst_n = 1'b0;
    repeat ($urandom_range(4, 2)) begin
      @(posedge clk);
      #(INPUT_DELAY_NS);
      ce = $urandom_range(1);
      random_pins();
      #(RELEASE_NS - INPUT_DELAY_NS);
    end
    rst_n = 1'b1;
    @(posedge clk);
  endtask

  initial begin
    real wake_ns;

    void'($urandom(seed));

    // reset from time 0 with the clock running
    repeat (3) @(posedge clk);
    #(RELEASE_NS) rst_n = 1'b1;
    @(posedge clk);

    for (int index = 0; index < steps; index++) begin
      draw = $urandom_range(999);
      if (index == steps / 2)   step = DO_RESET;
      else if (pending_reads)   step = DO_READ;
      else if (draw < 420)      step = DO_READ;
      else if (draw < 800)      step = DO_WRITE;
      else if (draw < 930)      step = DO_IDLE;
      else if (draw < 996)      step = DO_STANDBY;
      else                      step = DO_RESET;

      // The edge that starts standby needs the full ce setup after it
      case (last_step)
        DO_IDLE:    wake_ns = WAKE_NS;
        DO_STANDBY: wake_ns = EARLY_WAKE_NS + (WAKE_NS - EARLY_WAKE_NS) * $urandom_range(100) / 100.0;
        default:    wake_ns = 0.0;
      endcase

      case (step)
        DO_READ: begin
          if (pending_reads) begin
            access(1'b0, written, wake_ns);
            pending_reads--;
            reads_written++;
          end else begin
            access(1'b0, 4'($urandom_range(15)), wake_ns);
          end
          reads++;
        end
        DO_WRITE: begin
          written = $urandom_range(15);
          access(1'b1, written, wake_ns);
          writes++;
          if ($urandom_range(99) < 50) pending_reads = $urandom_range(2, 1);
        end
        DO_IDLE: begin
          standby(1);
          idles++;
        end
        DO_STANDBY: begin
          standby($urandom_range(20, 2));
          standbys++;
        end
        DO_RESET: begin
          pulse_reset();
          pending_reads = 0;
          resets++;
        end
      endcase

      // the edge after a release may have started standby
      last_step = (step == DO_RESET) ? DO_IDLE : step;
    end

    @(posedge clk);
    report();
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Figures
  // ---------------------------------------------------------------------------

  // A run that skipped a kind of cycle has not tested it
  task automatic report();
    if (reads == 0)       fail("no read ran");
    if (writes == 0)      fail("no write ran");
    if (idles == 0)       fail("no idle cycle ran");
    if (standbys == 0)    fail("no standby ran");
    if (resets == 0)      fail("no reset ran");
    if (reads_written == 0) fail("no word was read back just after its write");
    $display("reads = %0d", reads);
    $display("writes = %0d", writes);
    $display("idles = %0d", idles);
    $display("standbys = %0d", standbys);
    $display("resets = %0d", resets);
    $display("reads_of_written = %0d", reads_written);
    $display("failures = %0d", failures);
  endtask

endmodule
