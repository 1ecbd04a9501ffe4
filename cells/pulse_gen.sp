* Wordline pulse generator, timed from the replica wordline
.subckt pulse_gen START RWL WLP DONE VDD VSS

* replica discharge: a switch and a cell in series on a MIM node, like a 0-read
xmp1 tick RWL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ recharges the timing node while RWL is low
xmn1 tick RWL n1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.12p ps=1.6u $ switch-sized, gate on the replica far end
xmn2 n1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.12p pd=1.6u as=0.102p ps=1.28u $ cell-sized and always on, so the delay follows the cell current over corners
xcap tick VSS cap_cmim w=1.14u l=1.14u $ the kit's smallest, about 2 fF beside the gates' 5 fF; the gate chain after it sets most of the window

* start, buffered
xmp3 rel START VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ START is the far end of PRE_N, a slow edge
xmn3 rel START VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ half the pull-up
xmp4 go rel VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ sharpens START for the NAND below
xmn4 go rel VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ half the pull-up

* timeout latch: set when tick falls, cleared while START is low
xmp5 expired tick VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ trips near VDD/2, as a 0-read would be sensed
xmn5 expired tick VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ same
xmp6 timeout_p rel VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.2p ps=2.4u $ NOR2 series pull-up
xmp7 timeout held timeout_p VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.2p pd=2.4u as=0.34p ps=2.68u $ NOR2 series pull-up
xmn6 timeout rel VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ clears the latch
xmn7 timeout held VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ latch feedback
xmp8 held_p expired VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.2p ps=2.4u $ NOR2 series pull-up
xmp9 held timeout held_p VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.2p pd=2.4u as=0.34p ps=2.68u $ NOR2 series pull-up
xmn8 held expired VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p pd=1.48u as=0.136p ps=1.48u $ sets the latch
xmn9 held timeout VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.102p ps=1.28u $ latch feedback

* WLP = go and tick high and held high; tick ends the pulse directly, the latch keeps it ended
xmn10 wlp_b tick n10 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.24p ps=2.8u $ three in series
xmn11 n10 held n11 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.24p ps=2.8u $ stack
xmn12 n11 go VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.24p pd=2.8u as=0.408p ps=3.08u $ stack bottom
xmp10 wlp_b tick VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.68p ps=4.68u $ fast end of the pulse
xmp11 wlp_b held VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ holds the end
xmp12 wlp_b go VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ clears with START
xmp13 WLP wlp_b VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ nine NAND4 inputs and the wire, about 35 fF
xmn13 WLP wlp_b VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=8.68u $ the falling edge ends the window, so as strong as the pull-up

* DONE once the replica far end has fallen after the timeout
xmp14 done_p held VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.68p pd=4.68u as=0.4p ps=4.4u $ NOR2 series pull-up, wide because the rise of DONE is on the access path
xmp15 done_b RWL done_p VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.4p pd=4.4u as=0.68p ps=4.68u $ NOR2 series pull-up, RWL nearest the output
xmn14 done_b held VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ clears DONE with the latch
xmn15 done_b RWL VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.204p ps=1.88u $ holds DONE low while the replica is high
xmp16 done_c done_b VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u $ buffer
xmn16 done_c done_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u $ buffer
xmp17 DONE done_c VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p pd=5.48u as=0.816p ps=5.48u $ drives the sequencer's SAE gate and 100 um of wire, a sharp edge for that gate
xmn17 DONE done_c VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p pd=3.08u as=0.408p ps=3.08u $ half the pull-up
.ends pulse_gen
