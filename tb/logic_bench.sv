// Sequencer and macro model: reads of an image through the read cycle, checked word by word
`timescale 1ns / 1ps

// Icarus 13 can't pass a parameter on to a string parameter, only a literal, so the image,
// its column report and the fitted values come in as macros.
`ifndef IMAGE
  `define IMAGE ""
`endif
`ifndef REPORT
  `define REPORT ""
`endif
`ifndef FIT
  `define FIT ""
`endif

module logic_bench;

  localparam real PERIOD = 10.0;
  localparam real HIGH = 5.0;
  localparam real INPUT_DELAY = 1.0;
  // A read still open this long after CLK has fallen is a failure
  localparam real READ_LIMIT = 30.0;

  logic       clk = 1'b0;
  logic       ce = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] address = '0;

  logic       sel_en, hold, taken;
  logic [7:0] ysel, ysel_n;
  logic [6:0] ra;
  logic [15:0] dout;

  sequencer sequencer (
    .CLK(clk), .CE(ce), .RST_N(rst_n), .A(address), .TAKEN(taken),
    .SEL_EN(sel_en), .HOLD(hold), .YSEL(ysel), .YSEL_N(ysel_n), .RA(ra)
  );

  arisegrom_model #(.IMAGE(`IMAGE), .REPORT(`REPORT), .FIT(`FIT)) macro (
    .RST_N(rst_n), .CLK(clk), .SEL_EN(sel_en), .HOLD(hold), .YSEL(ysel), .RA(ra),
    .TAKEN(taken), .DOUT(dout)
  );

  // The timing block's release and the gated clock, as the macro forms them
  wire clock_gated = clk & sel_en;
  wire release_read = clock_gated | hold;

  logic [15:0] image [1024];
  int failures = 0;
  int checks = 0;

  function automatic void check(bit condition, string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("failure at %0t ps: %s", $time, message);
    end
  endfunction

  // Read state seen from the ports, and the strobes inside the macro
  bit read_open = 0;
  int releases = 0;
  int strobes = 0;
  int decisions = 0;

  always @(posedge clock_gated)
    if (rst_n === 1'b1) read_open = 1;
  always @(posedge release_read) releases++;
  always @(posedge macro.SAE) strobes++;
  always @(posedge taken) begin
    decisions++;
    #0.001;
    check(hold === 1'b0 || rst_n !== 1'b1, "HOLD still high after TAKEN rose");
  end
  always @(posedge taken or negedge rst_n) read_open = 0;

  // Only the gated clock starts a read
  always @(posedge hold)
    check(clock_gated === 1'b1 || rst_n !== 1'b1, "HOLD rose while CLK & SEL_EN is low");

  // HOLD ends only with the decision, and the precharge starts again only once it is taken
  always @(negedge hold)
    check(taken === 1'b1 || rst_n !== 1'b1, "HOLD fell before TAKEN");
  always @(negedge release_read)
    check(!(read_open && rst_n === 1'b1), "release fell during a read, before TAKEN");

  // Address and enables hold while the read is in flight
  always @(ra or ysel or ysel_n or sel_en)
    fork
      begin
        #0.001;
        check(!(release_read === 1'b1 && rst_n === 1'b1), $sformatf(
          "RA, YSEL or SEL_EN moved during the release: RA=%h YSEL=%b SEL_EN=%b", ra, ysel, sel_en));
        check(ysel_n === ~ysel && $onehot(ysel), $sformatf("YSEL=%b YSEL_N=%b", ysel, ysel_n));
      end
    join_none

  // Cycle steps
  task automatic wait_for_read_end(string step);
    fork : wait_end
      wait (read_open == 0);
      #(READ_LIMIT);
    join_any
    disable wait_end;
    check(read_open == 0, {step, ": read still open"});
  endtask

  task automatic check_word(logic [9:0] word_address, string step);
    check(dout === image[word_address], $sformatf("%s: DOUT=%h, image[%h]=%h", step, dout,
                                                   word_address, image[word_address]));
  endtask

  task automatic check_latched(logic [9:0] word_address, bit enable, string step);
    check(ra === word_address[9:3] && ysel === 8'(1 << word_address[2:0]) && sel_en === enable,
           $sformatf("%s: RA=%h YSEL=%b SEL_EN=%b for address %h", step, ra, ysel, sel_en,
                     word_address));
  endtask

  // One cycle from a falling edge to the next
  task automatic cycle(logic [9:0] word_address, bit enable);
    #(INPUT_DELAY);
    address = word_address;
    ce = enable;
    #(PERIOD - HIGH - INPUT_DELAY);
    clk = 1'b1;
    #(HIGH);
    clk = 1'b0;
  endtask

  task automatic read(logic [9:0] word_address, string step);
    int releases_before = releases;
    int strobes_before = strobes;
    int decisions_before = decisions;
    cycle(word_address, 1'b1);
    wait_for_read_end(step);
    #0.5;
    check_word(word_address, step);
    check_latched(word_address, 1'b1, step);
    check(releases == releases_before + 1 && strobes == strobes_before + 1
           && decisions == decisions_before + 1,
           $sformatf("%s: %0d releases, %0d strobes and %0d decisions in one read", step,
                     releases - releases_before, strobes - strobes_before, decisions - decisions_before));
  endtask

  logic [9:0] word_address;
  logic [15:0] held;
  int strobes_before;
  int releases_before;

  initial begin
    if (`IMAGE == "") $fatal(1, "no IMAGE given");
    $readmemh(`IMAGE, image);
    for (int i = 0; i < 1024; i++)
      if ($isunknown(image[i])) $fatal(1, "image word %0d is not read from %s", i, `IMAGE);

    // Reset with the clock running, released while CLK is low
    address = 'x;
    ce = 'x;
    repeat (2) begin
      #(PERIOD - HIGH) clk = 1'b1;
      #(HIGH) clk = 1'b0;
    end
    check(hold === 1'b0 && sel_en === 1'b0 && ra === '0 && ysel === 8'b1 && taken === 1'b0,
           "outputs not cleared by reset");
    address = '0;
    ce = 1'b0;
    #0.5;
    rst_n = 1'b1;
    #0.5;

    // Back-to-back reads: every column, every row address bit at both levels
    for (int i = 0; i < 24; i++) begin
      word_address = 10'((i * 389 + 7) % 1024);
      read(word_address, $sformatf("back-to-back read %0d", i));
    end
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      read(10'(1 << bit_index), $sformatf("address bit %0d", bit_index));
      read(~10'(1 << bit_index), $sformatf("address bit %0d low", bit_index));
    end

    // CE low: no read, DOUT held
    held = dout;
    strobes_before = strobes;
    releases_before = releases;
    cycle(10'h2a5, 1'b0);
    #0.5;
    check(dout === held, "CE low: DOUT not held");
    check(strobes == strobes_before && releases == releases_before, "CE low: precharge released or SAE fired");
    check(hold === 1'b0 && release_read === 1'b0, "CE low: precharge released");
    read(10'h2a5, "read after CE low");

    // Address changes while CLK is high must not reach the read
    #(INPUT_DELAY);
    address = 10'h133;
    ce = 1'b1;
    #(PERIOD - HIGH - INPUT_DELAY);
    clk = 1'b1;
    #0.3 address = 10'h0cc;
    ce = 1'b0;
    #(HIGH - 0.3);
    clk = 1'b0;
    wait_for_read_end("change while CLK high");
    #0.5;
    check_word(10'h133, "change while CLK high");
    // The latches open again after the read, so the new address and enable pass now
    check_latched(10'h0cc, 1'b0, "after the change while CLK high");

    // A change while CLK is low reaches the read
    #(INPUT_DELAY);
    address = 10'h155;
    ce = 1'b1;
    #1.0 address = 10'h2ea;
    #(PERIOD - HIGH - INPUT_DELAY - 1.0);
    clk = 1'b1;
    #(HIGH);
    clk = 1'b0;
    wait_for_read_end("change while CLK low");
    #0.5;
    check_word(10'h2ea, "change while CLK low");

    // A read that outlasts a short high phase: a change after CLK falls, while the read is
    // in flight, must not reach the read
    #(INPUT_DELAY);
    address = 10'h3c1;
    #(PERIOD - HIGH - INPUT_DELAY);
    clk = 1'b1;
    wait (hold === 1'b1);
    #0.05 clk = 1'b0;
    check(read_open == 1 && taken === 1'b0,
           "short high phase: the read ended before CLK fell, so the case is not exercised");
    address = 10'h03e;
    wait_for_read_end("change during a read in flight");
    #0.5;
    check_word(10'h3c1, "change during a read in flight");
    check_latched(10'h03e, 1'b1, "after the read in flight");
    #(PERIOD - HIGH);
    read(10'h03e, "read after the read in flight");

    // RST_N during a read: every latch clears, and the next read is whole
    #(INPUT_DELAY);
    address = 10'h1f7;
    #(PERIOD - HIGH - INPUT_DELAY);
    clk = 1'b1;
    wait (hold === 1'b1);
    #0.05;
    check(release_read === 1'b1 && taken === 1'b0, "reset during a read: no read in flight");
    rst_n = 1'b0;
    #0.5;
    check(hold === 1'b0 && sel_en === 1'b0 && release_read === 1'b0 && ra === '0 && taken === 1'b0,
           "reset during a read: outputs not cleared");
    #(HIGH - 0.55) clk = 1'b0;
    #0.5 rst_n = 1'b1;
    #(PERIOD - HIGH - 0.5);
    read(10'h1f7, "read after reset during a read");
    read(10'h208, "second read after reset during a read");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
