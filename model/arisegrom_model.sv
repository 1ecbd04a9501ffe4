`timescale 1ns / 1ps

// The macro's analog part as the sequencer sees it. The timing block releases the precharge and
// launches the wordline pulse on (CLK & SEL_EN) | HOLD, the replica bitline fires SAE the fitted
// read time later, and the sixteen sense decisions from the model's margins follow, then TAKEN.
// A precharge drops SAE, and TAKEN falls once the amplifiers have reset. A read whose row or
// column moved after the release, or whose column select is not one-hot, gives X on DOUT.
module arisegrom_model #(
  parameter string IMAGE = "",
  parameter string REPORT = "",
  parameter string FIT = "",
  parameter real DECIDE_NS = 0.6,
  parameter real RESET_NS = 0.3
) (
  input  logic        RST_N,
  input  logic        CLK,
  input  logic        SEL_EN,
  input  logic        HOLD,
  input  logic [7:0]  YSEL,
  input  logic [6:0]  RA,
  output logic        TAKEN,
  output logic [15:0] DOUT
);
  import fit_values::*;
  import array::*;
  import sense::*;

  real  charged [SEGMENTS];
  real  selected_since;
  int   selected_segment;
  logic [6:0] read_row;
  logic [7:0] read_column;
  bit   read_selected;
  real  read_charged;
  logic release_read;
  logic SAE;

  initial begin
    if (!load(FIT) || !load_image(IMAGE) || !load_report(REPORT))
      $fatal(1, "arisegrom_model: an input could not be read");
    for (int segment = 0; segment < SEGMENTS; segment++) charged[segment] = 0.0;
    selected_segment = -1;
    SAE = 0;
    TAKEN = 0;
    DOUT = '0;
  end

  // Timing block: precharge off and the pulse launched while the release is high
  assign release_read = (CLK & SEL_EN) | HOLD;

  // Segment select: a selected segment charges from its GBL, and keeps its charge while it floats
  always @(SEL_EN, RA[6:4]) begin
    if (selected_segment >= 0) charged[selected_segment] += $realtime - selected_since;
    selected_segment = SEL_EN === 1'b1 && !$isunknown(RA[6:4]) ? int'(RA[6:4]) : -1;
    selected_since = $realtime;
  end

  function automatic real charged_now(int segment);
    return charged[segment] + (segment == selected_segment ? $realtime - selected_since : 0.0);
  endfunction

  // The release: the wordline of the latched row, and SAE from the replica bitline a read's time later
  always @(posedge release_read) begin
    read_row = RA;
    read_column = YSEL;
    read_selected = SEL_EN === 1'b1 && selected_segment == int'(RA[6:4]);
    read_charged = $isunknown(RA) ? 0.0 : charged_now(int'(RA[6:4]));
    begin : window
      #(read_ns * 1ns);
      SAE = 1;
    end
  end

  // A precharge restores the replica bitline, which drops SAE, and ends a window still running
  always @(negedge release_read) begin
    disable window;
    SAE = 0;
  end

  // The strobe: sixteen decisions, then TAKEN
  always @(posedge SAE) begin
    logic [15:0] decided;
    decided = decide();
    #(DECIDE_NS * 1ns);
    if (SAE === 1'b1 && RST_N === 1'b1) begin
      DOUT = decided;
      TAKEN = 1;
    end
  end

  always @(negedge SAE) #(RESET_NS * 1ns) TAKEN = 0;

  always @(RST_N) if (RST_N !== 1'b1) begin
    DOUT = '0;
    TAKEN = 0;
  end

  function automatic logic [15:0] decide();
    logic [15:0] bits;
    int mux, column;
    real margin;
    if ($isunknown(read_row) || RA !== read_row || YSEL !== read_column || $countones(read_column) != 1
        || $isunknown(read_column))
      return 'x;
    mux = $clog2(read_column);
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      column = MUX * bit_index + mux;
      // a 0 cell behind an unselected segment switch cannot pull its GBL down
      if (!cells[read_row][column] && !continuous[column] && !read_selected)
        bits[bit_index] = decision(base_mv);
      else begin
        margin = read_margin_mv(read_row, column, read_charged);
        bits[bit_index] = decision(cells[read_row][column] ? margin : -margin);
      end
    end
    return bits;
  endfunction

endmodule
