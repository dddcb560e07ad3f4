// =============================================================================
// kearam_reset_tb.sv
// Unknown outputs after reset, RTL or gate-level controller
// =============================================================================

`timescale 1ns/1ps

module kearam_reset_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam real PERIOD_NS      = 10.0;
  localparam real INPUT_DELAY_NS = 1.0;
  localparam real RELEASE_NS     = 2.0;   // rst_n rises this long after an edge
  localparam real SAMPLE_NS      = 0.1;   // from an edge or the release
  localparam int  UNKNOWN_EDGES  = 3;
  localparam int  RANDOM_EDGES   = 3;
  localparam int  LATER_EDGES    = 4;
  int seed = 5;

  // ---------------------------------------------------------------------------
  // Macro
  // ---------------------------------------------------------------------------

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce    = 1'bx;
  logic        we    = 1'bx;
  logic [3:0]  addr  = 'x;
  logic [15:0] din   = 'x;
  logic [15:0] dout;

  kearam_model dut (.*);

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Unknown bits
  // ---------------------------------------------------------------------------
  // addr_q, din_q, rd_en, wr_en and dout, 38 bits. A bit counts once, however
  // often it is found unknown.

  logic [37:0] unknown = '0;

  function automatic logic [37:0] outputs();
    return {dut.u_ctrl.addr_q, dut.u_ctrl.din_q, dut.u_ctrl.rd_en, dut.u_ctrl.wr_en, dout};
  endfunction

  task automatic sample();
    logic [37:0] now;
    now = outputs();
    for (int bit_index = 0; bit_index < 38; bit_index++)
      if (now[bit_index] === 1'bx || now[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
  endtask

  task automatic random_pins();
    ce   = $urandom_range(1);
    we   = $urandom_range(1);
    addr = $urandom_range(15);
    din  = $urandom_range(16'hffff);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  // rst_n is low from time 0 with the clock running, the pins unknown for
  // some edges and random for some more. The outputs are sampled just before
  // and after the release, then around each later edge. The pins stay
  // random, since a processor out of reset drives known levels.

  initial begin
    void'($urandom(seed));

    repeat (UNKNOWN_EDGES) @(posedge clk);
    repeat (RANDOM_EDGES) begin
      #(INPUT_DELAY_NS) random_pins();
      @(posedge clk);
    end

    #(RELEASE_NS - SAMPLE_NS) sample();
    #(SAMPLE_NS) rst_n = 1'b1;
    #(SAMPLE_NS) sample();

    repeat (LATER_EDGES) begin
      @(posedge clk);
      #(SAMPLE_NS) sample();
      #(INPUT_DELAY_NS - SAMPLE_NS) random_pins();
      #(PERIOD_NS - INPUT_DELAY_NS - SAMPLE_NS) sample();
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
