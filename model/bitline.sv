// Bitline swing of a 0-read: equation (1) of the crosstalk paper, V0 = I T_WL / C, taken as C dV = I dt with
// the cell current of each level, from the GBL's level at the wordline's rise
package bitline;
  import fit_values::*;

  // The current table (uA) or the multiplexer's transfer (V), taken at VDD * k / 20, at a level (V)
  function automatic real table_at(bit transfer, real level);
    real position, low, high;
    int index;
    position = level / vdd * (POINTS - 1);
    if (position < 0.0) position = 0.0;
    if (position > POINTS - 1) position = POINTS - 1;
    index = int'($floor(position));
    if (index == POINTS - 1) index = POINTS - 2;
    low = transfer ? transfer_v[index] : current_ua[index];
    high = transfer ? transfer_v[index + 1] : current_ua[index + 1];
    return low + (position - index) * (high - low);
  endfunction

  // Cell and switch current (uA) at a bitline level (V)
  function automatic real current_at(real level);
    return table_at(0, level);
  endfunction

  // Time (ns) for a line of load_ff to fall from VDD - start to VDD - finish (V): dt = C dV / I, with a floor
  // where the table reaches 0 A at 0 V
  function automatic real fall_time(real load_ff, real start, real finish);
    real width, current, spent;
    width = (finish - start) / 24.0;
    spent = 0.0;
    for (int step = 0; step < 24; step++) begin
      current = current_at(vdd - start - width * (step + 0.5));
      spent += load_ff * width / (current > 1.0e-3 ? current : 1.0e-3);
    end
    return spent;
  endfunction

  // How far a GBL sits below VDD when the wordline rises (V): the precharge leaves it a little above VDD, and
  // on a segmented column the part of the segment's drop that does not grow with its load pulls it down
  function automatic real start_v(real gbl_ff, real segment_ff);
    real kick;
    kick = segment_ff > 0.0 ? kick_fc / gbl_ff : 0.0;
    return kick - (precharge_v - vdd);
  endfunction

  // Swing (mV, from VDD) of a GBL of gbl_ff with its accessed segment: equation (1) in its integral form,
  // C dV = I dt over the window, from the GBL's level at the wordline's rise
  function automatic real swing_mv(real gbl_ff, real segment_ff);
    real load, start, low, high, middle;
    load = gbl_ff + segment_ff;
    start = start_v(gbl_ff, segment_ff);
    if (fall_time(load, start, vdd) <= window_ns) return 1000.0 * vdd;
    low = start;
    high = vdd;
    for (int pass = 0; pass < 40; pass++) begin
      middle = (low + high) / 2.0;
      if (fall_time(load, start, middle) < window_ns) low = middle;
      else high = middle;
    end
    return 1000.0 * (low + high) / 2.0;
  endfunction

endpackage
