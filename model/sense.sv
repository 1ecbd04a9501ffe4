// Sense decision on INP - INN at the strobe: the amplifier's input difference on an undisturbed 1-read
// (precharge level less VREF, with the kick left after the matched INN) less the drop, or the 0-read's
// fall as the multiplexer passes it, against the amplifier's offset
package sense;
  import fit_values::*;
  import bitline::*;

  // SA_IN at the strobe for a GBL at this level, through the selected multiplexer input
  function automatic real sense_input(real level);
    return table_at(1, level);
  endfunction

  function automatic real sm1_mv(real drop_mv);
    return base_mv - drop_mv;
  endfunction

  // INN is the undisturbed input less the base
  function automatic real sm0_mv(real fall_mv);
    return 1000.0 * (precharge_v - sense_input(vdd - fall_mv / 1000.0)) - base_mv;
  endfunction

  function automatic bit decision(real input_mv);
    return input_mv - offset_mv > 0.0;
  endfunction

endpackage
