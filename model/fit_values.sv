// Fitted values of one corner, read from the file that the block runs' fit writes
package fit_values;

  localparam int POINTS = 21;

  real vdd;
  real window_ns;
  real base_mv;
  real selected_ff;
  real unselected_ff;
  real dummy_ff;
  real segment_wire_ff;
  real zero_cell_ff;
  real couple_ff;
  real kick_fc;
  real charged_ns;
  real read_ns;
  real refill_fc;
  real refill_ref_ff;
  real refill_power;
  real precharge_v;
  real offset_mv;
  real current_ua [POINTS];
  real transfer_v [POINTS];

  // One "name value" pair a line after the comment lines; a name the model does not know, or one it lacks,
  // is an error
  function automatic int load(string path);
    int file, count, index;
    string name, line;
    real value;
    bit [16 + 2 * POINTS:0] seen;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("fit_values: cannot open %s", path);
      return 0;
    end
    seen = '0;
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == 8'h23) continue;
      if ($sscanf(line, "%s %f", name, value) != 2) begin
        $display("fit_values: %s: expected 'name value', got %s", path, line);
        $fclose(file);
        return 0;
      end
      if (name == "vdd") begin vdd = value; seen[0] = 1; end
      else if (name == "window_ns") begin window_ns = value; seen[1] = 1; end
      else if (name == "base_mv") begin base_mv = value; seen[2] = 1; end
      else if (name == "selected_ff") begin selected_ff = value; seen[3] = 1; end
      else if (name == "unselected_ff") begin unselected_ff = value; seen[4] = 1; end
      else if (name == "dummy_ff") begin dummy_ff = value; seen[5] = 1; end
      else if (name == "segment_wire_ff") begin segment_wire_ff = value; seen[6] = 1; end
      else if (name == "zero_cell_ff") begin zero_cell_ff = value; seen[7] = 1; end
      else if (name == "couple_ff") begin couple_ff = value; seen[8] = 1; end
      else if (name == "kick_fc") begin kick_fc = value; seen[9] = 1; end
      else if (name == "charged_ns") begin charged_ns = value; seen[10] = 1; end
      else if (name == "read_ns") begin read_ns = value; seen[11] = 1; end
      else if (name == "refill_fc") begin refill_fc = value; seen[12] = 1; end
      else if (name == "refill_ref_ff") begin refill_ref_ff = value; seen[13] = 1; end
      else if (name == "refill_power") begin refill_power = value; seen[14] = 1; end
      else if (name == "precharge_v") begin precharge_v = value; seen[15] = 1; end
      else if (name == "offset_mv") begin offset_mv = value; seen[16] = 1; end
      else if ($sscanf(name, "current_ua_%d", index) == 1 && index >= 0 && index < POINTS) begin
        current_ua[index] = value;
        seen[17 + index] = 1;
      end else if ($sscanf(name, "transfer_v_%d", index) == 1 && index >= 0 && index < POINTS) begin
        transfer_v[index] = value;
        seen[17 + POINTS + index] = 1;
      end else begin
        $display("fit_values: %s: unknown value %s", path, name);
        $fclose(file);
        return 0;
      end
    end
    $fclose(file);
    if (!(&seen)) begin
      $display("fit_values: %s lacks values (%b)", path, seen);
      return 0;
    end
    return 1;
  endfunction

endpackage
