// The sequencer latches the chip enable and the address while CLK is low and holds
// them while it is high, and RST_N clears the latches at any time. CLKG is CLK gated
// by the latched enable, which only moves while CLK is low, so CLKG cannot glitch.
// CLKG ends the precharge and, with DONE from the pulse generator, fires the sense
// amplifiers.
module sequencer (
  input  logic       CLK,
  input  logic       CE,
  input  logic       RST_N,
  input  logic [9:0] A,
  input  logic       DONE,
  output logic       CLKG,
  output logic       PRE_N,
  output logic       SEL_EN,
  output logic       SAE,
  output logic [7:0] YSEL,
  output logic [7:0] YSEL_N,
  output logic [6:0] RA
);

  logic       enable_latched;
  logic [9:0] address_latched;
  logic [2:0] column;

  // Low-phase latches
  clear_latch enable_latch (
    .GATE_N (CLK),
    .RESET_B(RST_N),
    .D      (CE),
    .Q      (enable_latched)
  );

  for (genvar i = 0; i < 10; i++) begin : address_latch
    clear_latch bit_latch (
      .GATE_N (CLK),
      .RESET_B(RST_N),
      .D      (A[i]),
      .Q      (address_latched[i])
    );
  end

  // Clock gate and enables
  always_comb begin
    CLKG   = CLK & enable_latched;
    PRE_N  = CLKG;
    SEL_EN = enable_latched;
    SAE    = CLKG & DONE;
  end

  // Column select and row address
  always_comb begin
    {RA, column} = address_latched;
    YSEL   = 8'b1 << column;
    YSEL_N = ~YSEL;
  end

endmodule

// Latch open while GATE_N is low, cleared while RESET_B is low
module clear_latch (
  input  logic GATE_N,
  input  logic RESET_B,
  input  logic D,
  output logic Q
);

  always_latch begin
    if (!RESET_B)
      Q <= 1'b0;
    else if (!GATE_N)
      Q <= D;
  end

endmodule
