// The model's margins of a read plan: each read's SM0 or SM1 at the strobe, and the worst of each
module margins;
  import fit_values::*;
  import array::*;

  string fit_path, image_path, report_path, plan_path;
  int reads, row [8], column [8], expected [8];
  real margin, sm0, sm1;

  // The plan's ".param rowN=R colN=C bitN=B" lines; the column is the multiplexer input of bit 15
  function automatic int load_plan(string path);
    int file, index, value, count;
    string line, name;
    file = $fopen(path, "r");
    if (file == 0) return 0;
    count = 0;
    reads = 0;
    while ($fgets(line, file) != 0) begin
      if ($sscanf(line, ".param reads=%d", value) == 1) reads = value;
      else if ($sscanf(line, ".param row%d=%d col%d=%d bit%d=%d", index, row[index], value, column[index],
                       value, expected[index]) == 6 && index >= 1 && index < 8) count++;
    end
    $fclose(file);
    return reads > 0 && count == reads;
  endfunction

  initial begin
    if (!$value$plusargs("fit=%s", fit_path) || !$value$plusargs("image=%s", image_path) ||
        !$value$plusargs("report=%s", report_path) || !$value$plusargs("plan=%s", plan_path)) begin
      $display("margins: give +fit, +image, +report and +plan");
      $fatal(1);
    end
    if (!load(fit_path) || !load_image(image_path) || !load_report(report_path) || !load_plan(plan_path))
      $fatal(1, "margins: an input could not be read");

    // A segment floats between reads at the level that the wake-up charge left, and its select follows the
    // address while CLK is low, so a read finds its segment charged for the lead of its select
    sm0 = 1.0e9;
    sm1 = 1.0e9;
    for (int read = 1; read <= reads; read++) begin
      margin = read_margin_mv(row[read], MUX * 15 + column[read], charged_ns);
      if (cells[row[read]][MUX * 15 + column[read]] != expected[read])
        $fatal(1, "margins: the plan expects %0d at row %0d, the image holds %0d", expected[read], row[read],
               cells[row[read]][MUX * 15 + column[read]]);
      $display("read%0d_mv = %.3f", read, margin);
      if (expected[read]) sm1 = margin < sm1 ? margin : sm1;
      else sm0 = margin < sm0 ? margin : sm0;
    end
    $display("sm0_mv = %.3f", sm0);
    $display("sm1_mv = %.3f", sm1);
    $display("margin_mv = %.3f", sm0 < sm1 ? sm0 : sm1);
    $finish;
  end

endmodule
