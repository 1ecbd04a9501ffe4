// The programmed array: cells from the image, each column's decision and dummies from the compiler's
// column report, and each read's loads from the fitted elements
package array;
  import fit_values::*;
  import bitline::*;
  import coupling::*;
  import sense::*;

  localparam int ROWS = 128;
  localparam int COLUMNS = 128;
  localparam int WORDS = 1024;
  localparam int MUX = 8;
  localparam int SEGMENT_ROWS = 16;
  localparam int SEGMENTS = 8;

  bit cells [ROWS][COLUMNS];
  bit continuous [COLUMNS];
  int dummies [COLUMNS];

  // Bit b of the word at address A sits at row A[9:3] and column 8b + A[2:0]
  function automatic int load_image(string path);
    logic [15:0] words [WORDS];
    for (int address = 0; address < WORDS; address++) words[address] = 'x;
    $readmemh(path, words);
    for (int address = 0; address < WORDS; address++) begin
      if ($isunknown(words[address])) begin
        $display("array: %s: word %0d missing or not hex", path, address);
        return 0;
      end
      for (int bit_index = 0; bit_index < 16; bit_index++)
        cells[address / MUX][MUX * bit_index + address % MUX] = words[address][bit_index];
    end
    return 1;
  endfunction

  // Fields of the CSV report: column, decision, zeros, dummies, ...
  function automatic int load_report(string path);
    int file, column, count, field;
    int comma [4];
    string line, decision, number;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("array: cannot open %s", path);
      return 0;
    end
    count = 0;
    void'($fgets(line, file));
    while ($fgets(line, file) != 0) begin
      field = 0;
      for (int index = 0; index < line.len() && field < 4; index++)
        if (line[index] == 8'h2c) begin
          comma[field] = index;
          field++;
        end
      if (field < 4) begin
        $display("array: %s: short line %s", path, line);
        $fclose(file);
        return 0;
      end
      number = line.substr(0, comma[0] - 1);
      column = number.atoi();
      decision = line.substr(comma[0] + 1, comma[1] - 1);
      if (column < 0 || column >= COLUMNS || !(decision == "continuous" || decision == "segmented")) begin
        $display("array: %s: bad line %s", path, line);
        $fclose(file);
        return 0;
      end
      continuous[column] = decision == "continuous";
      number = line.substr(comma[2] + 1, comma[3] - 1);
      dummies[column] = number.atoi();
      count++;
    end
    $fclose(file);
    if (count != COLUMNS) begin
      $display("array: %s holds %0d columns, expected %0d", path, count, COLUMNS);
      return 0;
    end
    return 1;
  endfunction

  function automatic int segment_zeros(int column, int segment);
    int zeros;
    zeros = 0;
    for (int row = segment * SEGMENT_ROWS; row < (segment + 1) * SEGMENT_ROWS; row++)
      zeros += !cells[row][column];
    return zeros;
  endfunction

  // A continuous column carries its eight segments strapped; a segmented one its accessed segment
  function automatic real gbl_ff(int column, bit selected);
    real load;
    load = (selected ? selected_ff : unselected_ff) + dummies[column] * dummy_ff;
    if (continuous[column]) load += SEGMENTS * segment_wire_ff;
    return load;
  endfunction

  function automatic real segment_ff(int column, int segment);
    return continuous[column] ? 0.0 : segment_wire_ff + segment_zeros(column, segment) * zero_cell_ff;
  endfunction

  // Swing of a column at a row: a 0 cell discharges it, selected or not, since the wordline is shared
  function automatic real column_swing_mv(int row, int column, bit selected);
    if (column < 0 || column >= COLUMNS || cells[row][column]) return 0.0;
    return swing_mv(gbl_ff(column, selected), segment_ff(column, row / SEGMENT_ROWS));
  endfunction

  // Input difference of the selected column's read (mV): the swing of a 0 less the undisturbed level, or
  // for a 1 the drop that the neighbours and the column's own segment cause; its segment has been charged
  // for charged ns before the release
  function automatic real read_margin_mv(int row, int column, real charged);
    real left, right, victim, segment;
    left = column_swing_mv(row, column - 1, 0);
    right = column_swing_mv(row, column + 1, 0);
    victim = gbl_ff(column, 1);
    segment = segment_ff(column, row / SEGMENT_ROWS);
    if (!cells[row][column])
      return sm0_mv(column_swing_mv(row, column, 1) + coupled_drop_mv(left, right, victim + segment));
    return sm1_mv(coupled_drop_mv(left, right, victim) + segment_drop_mv(segment, charged, victim));
  endfunction

endpackage
