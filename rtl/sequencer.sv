// The sequencer latches the chip enable and the address while CLK is low and holds them
// for the whole read, and RST_N clears the latches at any time. The timing block outside
// runs the access itself from CLK gated by SEL_EN, so the sequencer only marks the read in
// flight. HOLD rises with the gated clock and keeps the precharge off and the input latches
// shut until the output latch has taken the decision (TAKEN), whatever CLK does meanwhile.
module sequencer (
  input  logic       CLK,
  input  logic       CE,
  input  logic       RST_N,
  input  logic [9:0] A,
  input  logic       TAKEN,
  output logic       SEL_EN,
  output logic       HOLD,
  output logic [7:0] YSEL,
  output logic [7:0] YSEL_N,
  output logic [6:0] RA
);

  logic       enable_latched;
  logic [9:0] address_latched;
  logic [2:0] column;
  logic       clock_gated;
  logic       reading;
  logic       sensed;
  logic       decided;
  logic       inputs_shut;

  // Input latches, shut while CLK is high or a read is in flight
  assign decided     = sensed | TAKEN;
  assign inputs_shut = CLK | (reading & ~decided);

  clear_latch enable_latch (
    .GATE_N (inputs_shut),
    .RESET_B(RST_N),
    .D      (CE),
    .Q      (enable_latched)
  );

  for (genvar i = 0; i < 10; i++) begin : address_latch
    clear_latch bit_latch (
      .GATE_N (inputs_shut),
      .RESET_B(RST_N),
      .D      (A[i]),
      .Q      (address_latched[i])
    );
  end

  assign clock_gated = CLK & enable_latched;

  // Read in flight: set by the gated clock, cleared once the decision is taken
  set_latch read_latch (
    .GATE   (clock_gated),
    .RESET_B(RST_N & ~sensed),
    .Q      (reading)
  );

  // Decision taken: set by TAKEN, cleared once CLK is low and TAKEN has fallen
  // TAKEN holds off the clear. A read that outlasts CLK is decided with CLK low, so the
  // low clock alone would clear the latch while TAKEN sets it, and the read would stay open.
  set_latch sense_latch (
    .GATE   (TAKEN),
    .RESET_B(RST_N & (CLK | TAKEN)),
    .Q      (sensed)
  );

  // Read hold and segment enable
  // TAKEN ends HOLD at once as well as through its latch, which only has to hold the end
  // of the read after the amplifier has reset and TAKEN has fallen.
  always_comb begin
    HOLD   = reading & ~decided;
    SEL_EN = enable_latched;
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

// Latch set while GATE is high, cleared while RESET_B is low; the clear wins
module set_latch (
  input  logic GATE,
  input  logic RESET_B,
  output logic Q
);

  always_latch begin
    if (!RESET_B)
      Q <= 1'b0;
    else if (GATE)
      Q <= 1'b1;
  end

endmodule
