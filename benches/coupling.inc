* The X8 strip: its victim is segmented with no dummy, so GBL3 alone is the lightest victim of any image.
* Wordlines and segment selects sit at ground, as their drivers hold them between reads.
xstrip 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 GBL1 GBL2 GBL3 GBL4 GBL5 0 rom_strip_xcase8

* supply, rising from 0 V
vsupply VDD 0 pwl(0 0 200p {vdd})

* precharge PMOS on each GBL, the size of the macro's own; the outer lines stay precharged
xpre1 GBL1 0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre2 GBL2 pre2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre3 GBL3 pre3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre4 GBL4 pre4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre5 GBL5 0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-down of each aggressor, wide enough to step its line in about 100 ps
xdis2 GBL2 dis2 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdis4 GBL4 dis4 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate drive through 100 ohm with 50 ps edges: the lines precharge for 4 ns, which the extracted GBL needs
* at slow, then the victim is released and each aggressor steps in turn
vpre3 pre3_src 0 pwl(0 0 4n 0 4.05n {vdd})
vpre2 pre2_src 0 pwl(0 0 5n 0 5.05n {vdd})
vdis2 dis2_src 0 pwl(0 0 5.1n 0 5.15n {vdd})
vpre4 pre4_src 0 pwl(0 0 7n 0 7.05n {vdd})
vdis4 dis4_src 0 pwl(0 0 7.1n 0 7.15n {vdd})
rpre3 pre3_src pre3 100
rpre2 pre2_src pre2 100
rdis2 dis2_src dis2 100
rpre4 pre4_src pre4 100
rdis4 dis4_src dis4 100

.save v(GBL2) v(GBL3) v(GBL4)
.tran 10p 8.6n

* each step is measured from just before the pull-down turns on to when the aggressor has settled
.meas tran victim_left_before find v(GBL3) at=5.09n
.meas tran victim_left_after find v(GBL3) at=6.5n
.meas tran aggressor_left_before find v(GBL2) at=5.09n
.meas tran aggressor_left_after find v(GBL2) at=6.5n
.meas tran victim_right_before find v(GBL3) at=7.09n
.meas tran victim_right_after find v(GBL3) at=8.5n
.meas tran aggressor_right_before find v(GBL4) at=7.09n
.meas tran aggressor_right_after find v(GBL4) at=8.5n
.meas tran victim_quiet find v(GBL3) at=5.05n
.meas tran victim_released find v(GBL3) at=4.5n

.meas tran aggressor_left_mv param='1000*(aggressor_left_before - aggressor_left_after)'
.meas tran aggressor_right_mv param='1000*(aggressor_right_before - aggressor_right_after)'
.meas tran coupling_left param='(victim_left_before - victim_left_after)/(aggressor_left_before - aggressor_left_after)'
.meas tran coupling_right param='(victim_right_before - victim_right_after)/(aggressor_right_before - aggressor_right_after)'
.meas tran coupling_ratio param='max(coupling_left, coupling_right)'
* drift of the floating victim over 0.55 ns with no step, for comparison with the coupled drops
.meas tran drift_mv param='1000*(victim_released - victim_quiet)'
