// =============================================================================
// kearam_ctrl.sv
// Cycle controller of the kearam macro
// =============================================================================

module kearam_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        iso_n,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        rdone,
  output logic [3:0]  addr_q,
  output logic [15:0] din_q,
  output logic        rd_en,
  output logic        wr_en
);

  // ---------------------------------------------------------------------------
  // Reset
  // ---------------------------------------------------------------------------

  // iso_n is low from standby until the headed rail is back, so every flop
  // leaves standby cleared without touching rst_n, which also clears dout.
  logic clear_n;

  assign clear_n = rst_n & iso_n;

  // ---------------------------------------------------------------------------
  // Input registers
  // ---------------------------------------------------------------------------

  // Hold the address in idle cycles and the data in idle and read cycles,
  // so the decoder and the columns' write data inverters do not toggle.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      addr_q <= '0;
      din_q  <= '0;
    end else if (ce) begin
      addr_q <= addr;
      if (we) din_q <= din;
    end
  end

  // ---------------------------------------------------------------------------
  // Read enable
  // ---------------------------------------------------------------------------

  // The replica column ends the read through the asynchronous clear, so
  // rd_en falls as soon as rdone rises, without waiting for a clock edge.
  logic rd_clear_n;

  assign rd_clear_n = clear_n & ~rdone;

  always_ff @(posedge clk or negedge rd_clear_n) begin
    if (!rd_clear_n) rd_en <= 1'b0;
    else             rd_en <= ce & ~we;
  end

  // ---------------------------------------------------------------------------
  // Write enable
  // ---------------------------------------------------------------------------

  // Toggle pair: t_pos flips at the rising edge of a write cycle and t_neg
  // follows it at the next falling edge. Only one flop changes at a time, so
  // the XOR gives a glitch-free pulse over the high phase of the clock.
  logic t_pos;
  logic t_neg;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) t_pos <= 1'b0;
    else        t_pos <= t_pos ^ (ce & we);
  end

  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) t_neg <= 1'b0;
    else        t_neg <= t_pos;
  end

  assign wr_en = t_pos ^ t_neg;

endmodule
