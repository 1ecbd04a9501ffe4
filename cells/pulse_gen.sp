* Timing block: clock gate, precharge release, wordline pulse and sense enable from the replica bitline
.subckt pulse_gen CLK CE RST_N SEL_EN HOLD TAKEN RSEG PSF RBL RPL PRE_N PCH WLP SAE VDD VSS

* replica segment: it floats while CE is low and leaks like every segment, through eight times the
* cells of the heaviest and as much wire, so after a long standby it has fallen when the real segments
* have. READY falls, and as soon as CE returns every segment is charged (PCH), whatever the clock does,
* until the replica has charged again through its two switches. The read waits for that.
* The segment charges through an NMOS to VDD - Vtn, slowly at the end, so the detector's input is a
* PMOS: its trips follow VDD - Vt, well below that top at every corner. With CE high, a load
* NMOS sets the wake trip at about half the top (0.30 V at ss 1.08 V 0 C, 0.58 V at ff 1.32 V 105 C, DC);
* with CE low, only the weak keeper holds READY, so in standby READY falls once the replica has
* leaked about an eighth below its top (0.50 V at ss, 0.87 V at ff), and nothing draws current after.
xmp17 ready_b RSEG VDD VDD sg13_lv_pmos w=2.0u l=0.25u ad=0.68p pd=4.68u as=0.68p ps=4.68u $ input; W/L 8 against the load's 0.5 sets the wake trip, short so that its gate adds only about 4 fF to the replica
xmn17 ready_b wake VSS VSS sg13_lv_nmos w=0.3u l=0.6u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ load, on only with CE, so the standby supply sees no path
xmn16 ready_b ready VSS VSS sg13_lv_nmos w=0.15u l=2.0u ad=0.051p pd=0.98u as=0.051p ps=0.98u $ keeper, about a seventh of the load in W/L, so the standby trip sits near the top; it lets go once READY has fallen
xmp18 ready ready_b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ high through every read while CE stays high
xmn18 ready ready_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ same

* go = nor(ready_b, PSF): after a wake-up charge the read also waits until the replica of the selects
* that PCH raised (PSF, at the far end of its line) has fallen, because an unaddressed segment still on
* its GBL at the release takes charge from the floating GBL during the read
xmp29 go_p ready_b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.2p ps=2.4u $ series pull-up
xmp30 go PSF go_p VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.2p pd=2.4u as=0.34p ps=2.68u $ same
xmn29 go ready_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ not timed
xmn30 go PSF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ same

* gated clock, low while CLK, the latched enable and go are high
xmp1 clkg_b CLK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ NAND3 pull-up
xmp2 clkg_b SEL_EN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ same
xmp19 clkg_b go VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ same
xmn1 clkg_b CLK n1 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.4p ps=4.4u $ CLK on top, its edge starts the read
xmn2 n1 SEL_EN n2 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.4p pd=4.4u as=0.4p ps=4.4u $ static during the high phase
xmn19 n2 go VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.4p pd=4.4u as=0.68p ps=4.68u $ static except after standby

* release = gated clock, or the sequencer's HOLD until TAKEN comes, both held off until go
* TAKEN cuts the hold here as well as in the sequencer, which saves the round trip through its gates
* at the end of every read. HOLD has fallen long before TAKEN falls after the amplifiers reset. The
* sequencer sets HOLD from CLK and the enable alone, so go gates it here too.
xmp21 taken_b TAKEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ inverts TAKEN
xmn21 taken_b TAKEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ its fall starts the precharge
xmp3 hold_b HOLD VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ NAND3 pull-up
xmp3b hold_b taken_b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ its rise ends the hold
xmp3c hold_b go VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ same
xmn3 hold_b HOLD n3 VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.306p pd=2.48u as=0.18p ps=2.2u $ HOLD moves well inside the high phase, not timed
xmn3b n3 taken_b n3c VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.18p pd=2.2u as=0.18p ps=2.2u $ same
xmn3c n3c go VSS VSS sg13_lv_nmos w=0.9u l=0.13u ad=0.18p pd=2.2u as=0.306p ps=2.48u $ same
xmp4 release clkg_b VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u $ rising release is on the access path twice, to PRE_N and to WLP
xmp5 release hold_b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ HOLD keeps it high after CLK falls
xmn4 release clkg_b n4 VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.2p ps=2.4u $ the precharge start is not on the access path
xmn5 n4 hold_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.2p pd=2.4u as=0.34p ps=2.68u $ same

* precharge release: 128 precharge gates, the replica's and 128 um of Metal2, about 120 fF
xmp6 pre_b release VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u $ taper stage
xmn6 pre_b release VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u $ its fall releases the precharge, so as wide as the PMOS
xmp7 PRE_N pre_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.04p pd=16.08u as=2.72p ps=21.36u $ the release edge, about 60 ps into the line at slow
xmn7 PRE_N pre_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ the precharge start is not timed

* CE straight from its pin, not latched, so the wake-up charge starts as CE rises, a sequencer latch path
* (about 1.1 ns at ss) ahead of SEL_EN
xmp31 wake_b CE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ one small pin load
xmn31 wake_b CE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ its fall starts the wake-up charge
xmp32 wake wake_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ the PCH NAND and the detector's load gate
xmn32 wake wake_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ CE's fall, not timed

* wake-up charge: PCH = CE and not release and not (READY and RST_N). It raises every segment select and
* the replica's while the columns precharge, from CE's rise until READY, and through the whole of a reset
* with CE high, so the first read after reset finds every segment charged. Between reads the unaddressed
* segments float, and the addressed one charges through its select, which follows the address while CLK
* is low.
xmp33 release_b release VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ minimum, so the release, on the access path, carries almost nothing more
xmn33 release_b release VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ PCH is already low whenever the release moves
xmp34 run_b ready VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ run_b = nand(READY, RST_N), not timed
xmp35 run_b RST_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ same
xmn34 run_b ready n34 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.4p ps=4.4u $ READY's rise ends the wake-up charge
xmn35 n34 RST_N VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.4p pd=4.4u as=0.68p ps=4.68u $ so does the end of a reset, once READY is high
xmp20 pch_b release_b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ NAND3 pull-up
xmp20a pch_b wake VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ same
xmp20b pch_b run_b VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u $ its rise ends the wake-up charge
xmn20 pch_b wake n20 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.4p ps=4.4u $ three in series, the wake-up start
xmn20a n20 release_b n20a VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.4p pd=4.4u as=0.4p ps=4.4u $ same
xmn20b n20a run_b VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.4p pd=4.4u as=0.68p ps=4.68u $ same

* PCH driver
* Its pull-up is stacked with one that CE's inverse turns off, so that in standby two devices in series
* leak into PCH instead of one wide one. That inverse has its own inverter, which keeps the wide gate
* off the path from CE to the NAND.
xmp38 stack_b CE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ CE's fall, not timed
xmn38 stack_b CE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.408p ps=3.08u $ turns the stack on as CE rises, beside the NAND's path
xmp37 pch_p stack_b VDD VDD sg13_lv_pmos w=8.0u l=0.13u ng=2 ad=1.52p pd=8.76u as=1.04p ps=8.26u $ off in standby
xmp36 PCH pch_b pch_p VDD sg13_lv_pmos w=8.0u l=0.13u ng=2 ad=1.04p pd=8.26u as=2.72p ps=16.68u $ eight select gates, two replica gates and 100 um of wire, about 40 fF
xmn36 PCH pch_b VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ its fall starts the selects' fall, which the release waits for

* replica bitline: precharged with the columns, discharged by replica cells on the replica wordline
xmp8 RBL PRE_N VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u $ the replica's recovery ends SAE and the amplifiers' reset, so four times a column's
xmp9 trip RBL VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ trip near VDD/2, where the replica has swung as far as the cells need
xmn9 trip RBL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ same

* sense enable, local driver to the sixteen amplifiers and 128 um of Metal2, about 70 fF
* SAE falls once TAKEN says the output latches have the decision, so the amplifiers reset while the
* columns precharge. The cut is latched until the replica bitline has recovered, because TAKEN itself
* falls once the amplifiers have reset, and the clear wins if both are asserted.
xmp10 sae_b trip VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ clears the cut once the replica has recovered
xmn10 sae_b trip VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ not timed
xmp22 cut_p TAKEN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.2p ps=2.4u $ cut_b = nor(TAKEN, cut), series pull-up
xmp23 cut_b cut cut_p VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.2p pd=2.4u as=0.34p ps=2.68u $ same
xmn22 cut_b TAKEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ TAKEN sets the cut, its fall ends SAE
xmn23 cut_b cut VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ holds
xmp24 cl_p cut_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.12p ps=1.6u $ cut = nor(cut_b, sae_b), series pull-up
xmp25 cut sae_b cl_p VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.12p pd=1.6u as=0.204p ps=1.88u $ same
xmn24 cut cut_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ holds
xmn25 cut sae_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ the recovered replica clears the cut
xmp26 sae_x trip VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p pd=3.88u as=0.544p ps=3.88u $ NAND2 of trip and cut_b, the SAE end
xmp27 sae_x cut_b VDD VDD sg13_lv_pmos w=1.6u l=0.13u ad=0.544p pd=3.88u as=0.544p ps=3.88u $ same
xmn26 sae_x trip n26 VSS sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.608p pd=4.36u as=0.64p ps=6.4u $ trip on top, its rise fires SAE
xmn27 n26 cut_b VSS VSS sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.64p pd=6.4u as=0.608p ps=4.36u $ high through the strobe
xmp11 SAE sae_x VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5 ad=1.7p pd=13.4u as=2.38p ps=17.84u $ the strobe edge
xmn11 SAE sae_x VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.02p pd=8.04u as=1.36p ps=10.72u $ SAE's fall resets the amplifiers, which ends the read for the next cycle

* wordline pulse: from the release until the pulse replica line falls through the NAND's trip
* The pulse replica has five cells to the replica bitline's three, so WLP starts to fall before the
* replica bitline trips and the far wordline falls close to SAE: the bitlines stop, SA_IN catches up
* with its GBL through the mux, and the light columns of an image do not swing to the rail at typical.
xmp28 RPL PRE_N VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u $ as the replica bitline's
xmp12 wlp_b release VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ NAND2 pull-up
xmp13 wlp_b RPL VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ the pulse end, twice the stack, so WLP falls as RPL crosses
xmn12 wlp_b release n12 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.4p ps=4.4u $ release on top, its edge launches the pulse
xmn13 n12 RPL VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.4p pd=4.4u as=0.68p ps=4.68u $ on until the pulse replica has swung
xmp14 WLP wlp_b VDD VDD sg13_lv_pmos w=8.0u l=0.13u ng=4 ad=1.36p pd=10.72u as=1.7p ps=13.4u $ nine NAND2 inputs and the wire, about 45 fF
xmn14 WLP wlp_b VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=4 ad=1.36p pd=10.72u as=1.7p ps=13.4u $ ends the window, and every picosecond of the fall chain is bitline swing at typical
.ends pulse_gen
