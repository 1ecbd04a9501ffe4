// Reset test of the sequencer: every output bit must be 0 or 1 once RST_N is asserted
`timescale 1ns / 1ps

module reset_test;

  localparam int CASES = 8;
  localparam int OUTPUT_BITS = 2 + 8 + 8 + 7;

  // One sequencer a case, each starting from unknown inputs and state
  logic [CASES-1:0] clk, ce, rst_n, taken;
  logic [9:0] address [CASES];
  logic [OUTPUT_BITS-1:0] outputs [CASES];

  for (genvar c = 0; c < CASES; c++) begin : dut
    logic sel_en, hold;
    logic [7:0] ysel, ysel_n;
    logic [6:0] ra;

    sequencer sequencer (
      .CLK(clk[c]), .CE(ce[c]), .RST_N(rst_n[c]), .A(address[c]), .TAKEN(taken[c]),
      .SEL_EN(sel_en), .HOLD(hold), .YSEL(ysel), .YSEL_N(ysel_n), .RA(ra)
    );

    assign outputs[c] = {sel_en, hold, ysel, ysel_n, ra};
  end

  int unknown_outputs = 0;
  int checks = 0;

  function automatic int unknown_bits(logic [OUTPUT_BITS-1:0] value);
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic check(string step);
    #5;
    for (int c = 0; c < CASES; c++) begin
      int count = unknown_bits(outputs[c]);
      checks++;
      if (count != 0) begin
        unknown_outputs += count;
        $display("unknown: %0d output bits after %s, case %0d (CLK=%b CE=%b TAKEN=%b): %b",
                 count, step, c, clk[c], ce[c], taken[c], outputs[c]);
      end
    end
    #5;
  endtask

  // Case c: CLK, CE and TAKEN from its bits, so that every level of CLK and CE meets
  // both levels in which a read can leave TAKEN
  initial begin
    clk = 'x;
    ce = 'x;
    rst_n = 'x;
    taken = 'x;
    for (int c = 0; c < CASES; c++)
      address[c] = 'x;
    #10;

    // Reset with every input unknown
    rst_n = '0;
    check("reset with unknown inputs");

    // Reset held, inputs known
    for (int c = 0; c < CASES; c++) begin
      {clk[c], ce[c], taken[c]} = 3'(c);
      address[c] = 10'(c * 293 + 101);
    end
    check("reset with known inputs");

    // Release
    rst_n = '1;
    check("release");

    // A clock edge of each polarity, then TAKEN in both directions, then a third edge
    clk = ~clk;
    check("first clock edge");
    clk = ~clk;
    check("second clock edge");
    taken = ~taken;
    check("TAKEN toggled");
    taken = ~taken;
    check("TAKEN toggled back");
    clk = ~clk;
    check("third clock edge");

    // Reset again from the states reached
    rst_n = '0;
    check("second reset");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
