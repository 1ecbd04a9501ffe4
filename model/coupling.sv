// Coupled drop of a victim 1-read: equation (2) of the crosstalk paper, the sum over both neighbours
// of coupling times aggressor swing over the victim's load, and the refill of the victim's own segment
package coupling;
  import fit_values::*;

  function automatic real coupled_drop_mv(real left_mv, real right_mv, real victim_ff);
    return couple_ff * (left_mv + right_mv) / victim_ff;
  endfunction

  // Charge (fC) that a selected segment has drawn from its GBL by the strobe, scaled from the column block's
  // fresh segment by a power of its load, and for a segment charged longer by the 1/t tail of a source follower
  function automatic real refill_charge_fc(real segment_ff, real charged_ns);
    real fresh;
    if (segment_ff <= 0.0) return 0.0;
    fresh = refill_fc * (segment_ff / refill_ref_ff) ** refill_power;
    return fresh * (1.0 / charged_ns - 1.0 / (charged_ns + read_ns))
                 / (1.0 / select_lead_ns - 1.0 / (select_lead_ns + read_ns));
  endfunction

  function automatic real refill_drop_mv(real segment_ff, real charged_ns, real victim_ff);
    return 1000.0 * refill_charge_fc(segment_ff, charged_ns) / victim_ff;
  endfunction

endpackage
