// Bitline swing of a 0-read: equation (1) of the crosstalk paper, V0 = I T_WL / C, taken as C dV = I dt with
// the cell current of each level, and the charge that a selected segment still lacks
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

  // What a selected segment lacks of VDD at the release (V): straight lines in its load, measured for a segment
  // selected from 0 V one lead before the release and for one that an earlier read left charged, and between
  // them a weight that goes as 1/t, as a switch charging its segment as a source follower does
  function automatic real segment_deficit(real segment_ff, real charged_ns);
    real fresh, held, weight;
    fresh = fresh_deficit_v + fresh_deficit_slope * segment_ff;
    held = held_deficit_v + held_deficit_slope * segment_ff;
    weight = (1.0 / select_lead_ns - 1.0 / charged_ns) / (1.0 / select_lead_ns - 1.0 / (select_lead_ns + period_ns));
    if (weight < 0.0) weight = 0.0;
    if (weight > 1.0) weight = 1.0;
    return fresh + weight * (held - fresh);
  endfunction

  // Swing (mV) of a GBL of gbl_ff with its accessed segment, charged for charged_ns before the release:
  // equation (1) in its integral form, C dV = I dt over the window. The charge that the segment still lacks
  // comes from the GBL first, as a drop of C_seg D / C.
  function automatic real swing_mv(real gbl_ff, real segment_ff, real charged_ns);
    real load, start, low, high, middle;
    load = gbl_ff + segment_ff;
    start = segment_ff > 0.0 ? segment_ff * segment_deficit(segment_ff, charged_ns) / load : 0.0;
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
