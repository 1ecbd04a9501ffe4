* Sense output latch and DOUT driver
.subckt out_latch OUTP OUTN RST_N DOUT TAKEN VDD VSS

* skewed inverters, set and reset pulses
xset_n set OUTN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 3:1 over the PMOS pulls the trip down to about 0.5 V
xset_p set OUTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak for the low trip, still sets the NOR gates about 0.13 ns after the input crosses
xreset_n reset OUTP VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xset_n
xreset_p reset OUTP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xset_p

* clear from RST_N
xclear_n clear RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ asynchronous reset is not timed
xclear_p clear RST_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xclear_n

* The NOR latch holds while both pulses are low, which is the StrongARM reset state, so DOUT keeps its value through the low phase.
* q = nor(reset, qb, clear)
xq_reset q reset VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ first stage of the 1-to-0 path
xq_hold q qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as xq_reset
xq_clear q clear VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u $ as xq_reset
xq_up1 q_mid1 reset VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ q rises after qb; its rise completes TAKEN on a 1-read, which starts the precharge
xq_up2 q_mid2 qb q_mid1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xq_up1
xq_up3 q clear q_mid2 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xq_up1

* qb = nor(set, q)
xqb_set qb set VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ first stage of the 0-to-1 path
xqb_hold qb q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xqb_set
xqb_up1 qb_mid set VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two in series carry the 1-to-0 path into the driver
xqb_up2 qb q qb_mid VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xqb_up1

* taken: the pulse that is high has reached the latch's far side, set with q or reset with qb
* The sequencer holds SAE and the precharge off until this rises, so a slow decision delays the read instead of losing it.
xtake_n1 taken_b set take_n1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.06p ps=1.28u pd=0.7u $ small, so q and qb carry little more load
xtake_n2 take_n1 q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=0.7u pd=1.28u $ series with xtake_n1
xtake_n3 taken_b reset take_n3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.06p ps=1.28u pd=0.7u $ as xtake_n1
xtake_n4 take_n3 qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.06p ad=0.102p ps=0.7u pd=1.28u $ as xtake_n2
xtake_p1 take_p set VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.12p ps=1.88u pd=1.0u $ restores taken_b between reads, not timed
xtake_p2 take_p q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.12p ps=1.88u pd=1.0u $ as xtake_p1
xtake_p3 taken_b reset take_p VDD sg13_lv_pmos w=0.6u l=0.13u as=0.12p ad=0.204p ps=1.0u pd=1.88u $ as xtake_p1
xtake_p4 taken_b qb take_p VDD sg13_lv_pmos w=0.6u l=0.13u as=0.12p ad=0.204p ps=1.0u pd=1.88u $ as xtake_p1
xtake_out_p TAKEN taken_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the completion gate and about 100 um of wire
xtake_out_n TAKEN taken_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half the pull-up

* output driver: the set and reset pulses drive DOUT, and the latch keeps it between reads
* The pulses skip the NOR latch, two gate delays on the 0-read. The keeper fights the pulse
* driver for one gate delay, until qb has followed the pulse.
* set_b = nand(set, RST_N): a read in flight can't pull DOUT up while RST_N clears it
xset_b_n set_b set set_b_n VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.24p ps=3.08u pd=2.8u $ two in series for the pull-up's gate
xset_b_nr set_b_n RST_N VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.24p ad=0.408p ps=2.8u pd=3.08u $ same
xset_b_p set_b set VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ set_b rises between reads, not timed
xset_b_pr set_b RST_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same
xdrive_n DOUT reset VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ a kit buf_1 and 10 fF in about 0.1 ns at ss 0 C, against the keeper
xdrive_p DOUT set_b VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 2:1 for equal edges
xkeep_n DOUT qb VSS VSS sg13_lv_nmos w=0.2u l=0.25u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak and long, holds DOUT at 0 between reads
xkeep_p DOUT qb VDD VDD sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak and long, holds DOUT at 1 between reads
.ends out_latch
