// Coupled drop of a victim 1-read: equation (2) of the crosstalk paper, the sum over both neighbours
// of coupling times aggressor swing over the victim's load, and the victim's own segment's drop
package coupling;
  import fit_values::*;

  function automatic real coupled_drop_mv(real left_mv, real right_mv, real victim_ff);
    return couple_ff * (left_mv + right_mv) / victim_ff;
  endfunction

  // Charge (fC) that a selected segment draws from its GBL between the release and the strobe, scaled from the
  // column block's segments by a power of its load, and for a segment whose select rose earlier by a source
  // follower's 1/t tail
  function automatic real refill_charge_fc(real segment_ff, real charged);
    real fresh;
    if (segment_ff <= 0.0) return 0.0;
    fresh = refill_fc * (segment_ff / refill_ref_ff) ** refill_power;
    return fresh * (1.0 / charged - 1.0 / (charged + read_ns))
                 / (1.0 / charged_ns - 1.0 / (charged_ns + read_ns));
  endfunction

  // A segmented 1-read's own drop: the common part (kick) and its segment's refill over its load
  function automatic real segment_drop_mv(real segment_ff, real charged, real victim_ff);
    if (segment_ff <= 0.0) return 0.0;
    return 1000.0 * (kick_fc + refill_charge_fc(segment_ff, charged)) / victim_ff;
  endfunction

endpackage
