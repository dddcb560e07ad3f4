// =============================================================================
// kearam_model.sv
// Real-number timing model of the kearam macro
// =============================================================================

`timescale 1ns/1ps

module kearam_model (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [15:0] dout
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  // Each delay is measured by a block bench at the corner and given as a
  // plusarg (+t_decode_ns=0.72). The defaults are the typical corner's,
  // from the model bench at tt of the clean-clone CI run of 2026-12-25
  // 12:07 (extracted core, the rest schematic) as the datasheet's section
  // 8 prints them; t_iso is the isolation delay at tt.
  real t_address_ns  = 0.55;   // clk to predecoder outputs
  real t_decode_ns   = 0.72;   // clk to wordline enable at the NAND3s
  real t_wordline_ns = 0.22;   // enable to replica wordline
  real t_bitline_ns  = 0.17;   // replica wordline to replica inverter trip
  real t_replica_ns  = 0.13;   // replica inverter to sense enable
  real t_sense0_ns   = 0.53;   // sense enable to dout falling
  real t_sense1_ns   = 0.68;   // sense enable to dout rising
  real t_write_ns    = 1.70;   // write enable to cell settled
  real t_iso_ns      = 1.60;   // sleep to isolation, both edges
  real leak0_na      = 0.46;   // one cell holding 0, standby
  real leak1_na      = 0.073;  // one cell holding 1, standby

  localparam real CE_SETUP_NS = 5.0;
  localparam int  WORDS       = 16;
  localparam int  BITS        = 16;

  initial begin
    void'($value$plusargs("t_address_ns=%f",  t_address_ns));
    void'($value$plusargs("t_decode_ns=%f",   t_decode_ns));
    void'($value$plusargs("t_wordline_ns=%f", t_wordline_ns));
    void'($value$plusargs("t_bitline_ns=%f",  t_bitline_ns));
    void'($value$plusargs("t_replica_ns=%f",  t_replica_ns));
    void'($value$plusargs("t_sense0_ns=%f",   t_sense0_ns));
    void'($value$plusargs("t_sense1_ns=%f",   t_sense1_ns));
    void'($value$plusargs("t_write_ns=%f",    t_write_ns));
    void'($value$plusargs("t_iso_ns=%f",      t_iso_ns));
    void'($value$plusargs("leak0_na=%f",      leak0_na));
    void'($value$plusargs("leak1_na=%f",      leak1_na));
  end

  // ---------------------------------------------------------------------------
  // Array
  // ---------------------------------------------------------------------------

  logic [BITS-1:0] mem [WORDS];

  initial for (int word = 0; word < WORDS; word++) mem[word] = '0;

  // ---------------------------------------------------------------------------
  // Timing equations
  // ---------------------------------------------------------------------------

  // The wordline enable arrives last by design, but the row fires only when
  // both the address and the enable are there.
  function automatic real t_enable_ns();
    return (t_address_ns > t_decode_ns) ? t_address_ns : t_decode_ns;
  endfunction

  // clk to replica inverter trip, which clears the read enable
  function automatic real t_rdone_ns();
    return t_enable_ns() + t_wordline_ns + t_bitline_ns;
  endfunction

  // clk to sense enable
  function automatic real t_sae_ns();
    return t_rdone_ns() + t_replica_ns;
  endfunction

  // clk to the last dout bit
  function automatic real t_access_ns();
    return t_sae_ns() + ((t_sense0_ns > t_sense1_ns) ? t_sense0_ns : t_sense1_ns);
  endfunction

  // Standby current a bit for the stored data
  function automatic real standby_na_bit();
    int ones = 0;
    for (int word = 0; word < WORDS; word++) ones += $countones(mem[word]);
    return (ones * leak1_na + (WORDS * BITS - ones) * leak0_na) / (WORDS * BITS);
  endfunction

  // ---------------------------------------------------------------------------
  // Standby control
  // ---------------------------------------------------------------------------

  // A rising edge that finds ce low sets sleep. ce high or rst_n low clears
  // it at once. iso follows sleep through the delay chain and holds the
  // controller cleared, the wordlines low and dout isolated.
  logic sleep = 1'b0;
  logic iso   = 1'b0;
  logic iso_n;
  real  wake_ns = -1.0e9;

  always @(posedge clk or posedge ce or negedge rst_n) begin
    if (!rst_n || ce) sleep <= 1'b0;
    else              sleep <= 1'b1;
  end

  always @(sleep) iso <= #(t_iso_ns) sleep;

  assign iso_n = ~iso;

  // The headed rails are back a ce setup after sleep clears
  always @(negedge sleep) wake_ns = $realtime;

  function automatic logic rails_up();
    return ($realtime - wake_ns) >= CE_SETUP_NS - 1.0e-3;
  endfunction

  // ---------------------------------------------------------------------------
  // Controller
  // ---------------------------------------------------------------------------

  logic [3:0]  addr_q;
  logic [15:0] din_q;
  logic        rd_en;
  logic        wr_en;
  logic        rdone = 1'b0;

  kearam_ctrl u_ctrl (
    .clk    (clk),
    .rst_n  (rst_n),
    .iso_n  (iso_n),
    .ce     (ce),
    .we     (we),
    .addr   (addr),
    .din    (din),
    .rdone  (rdone),
    .addr_q (addr_q),
    .din_q  (din_q),
    .rd_en  (rd_en),
    .wr_en  (wr_en)
  );

  // ---------------------------------------------------------------------------
  // Read
  // ---------------------------------------------------------------------------

  // rd_en rises at the clock edge, so every delay counts from it. The
  // replica trips t_rdone after the edge and clears rd_en. rdone falls
  // once the replica wordline is off and the timing bitline restored,
  // taken as one more pass of the enable, wordline and bitline. The word
  // is sensed at sense enable and each dout bit moves t_sense0 or t_sense1
  // later.
  int unsigned     reads      = 0;
  int unsigned     lost_reads = 0;
  logic [3:0]      read_row;
  logic            read_intact;
  logic [BITS-1:0] sensed;
  int unsigned     resets     = 0;
  int unsigned     sense_mark;
  event            sense;

  always @(posedge rd_en) begin
    read_row    = addr_q;
    read_intact = rails_up();
    reads++;
    #(t_rdone_ns()) rdone = 1'b1;
    #(t_replica_ns);
    sensed     = read_intact ? mem[read_row] : 'x;
    sense_mark = resets;
    if (!read_intact) lost_reads++;
    -> sense;
    #(t_rdone_ns() - t_replica_ns) rdone = 1'b0;
  end

  // A reset or isolation between sense enable and the latch drops the read
  for (genvar index = 0; index < BITS; index++) begin : g_column
    logic value;
    int unsigned mark;

    always @(sense) begin
      value = sensed[index];
      mark  = sense_mark;
      #((value === 1'b1) ? t_sense1_ns : t_sense0_ns);
      if (!iso && rst_n && mark == resets) dout[index] = value;
    end
  end

  // ---------------------------------------------------------------------------
  // Write
  // ---------------------------------------------------------------------------

  // The write enable spans the high phase of the clock, and the row and
  // data are those at its rise. A pulse shorter than t_write, cut by a
  // reset or a short clock phase, leaves every bit it was changing
  // unknown, and a write that starts before the rails are back leaves the
  // whole word unknown.
  int unsigned     writes        = 0;
  int unsigned     short_writes  = 0;
  real             write_start_ns;
  logic [3:0]      write_row;
  logic [BITS-1:0] write_data;
  logic            write_intact;

  always @(posedge wr_en) begin
    write_start_ns = $realtime;
    write_row      = addr_q;
    write_data     = din_q;
    write_intact   = rails_up();
  end

  always @(negedge wr_en) begin
    writes++;
    if (!write_intact)
      mem[write_row] = 'x;
    else if ($realtime - write_start_ns >= t_write_ns)
      mem[write_row] = write_data;
    else begin
      short_writes++;
      for (int index = 0; index < BITS; index++)
        if (mem[write_row][index] !== write_data[index]) mem[write_row][index] = 1'bx;
    end
  end

  // ---------------------------------------------------------------------------
  // Output latch
  // ---------------------------------------------------------------------------

  // rst_n clears dout, also when it is low from the start
  task automatic clear_dout();
    resets++;
    dout = '0;
  endtask

  always @(negedge rst_n) clear_dout();

  initial begin
    dout = 'x;
    #0 if (rst_n === 1'b0) clear_dout();
  end

endmodule
