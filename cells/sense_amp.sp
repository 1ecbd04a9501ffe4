* StrongARM sense amplifier with a sampled, matched reference input
.subckt sense_amp INP INN SAE OUTP OUTN VREF VDD VSS

* strobe buffer
* SAE opens xsample directly while the tail waits two inverters, so the reference is isolated before the pair draws its channel charge.
xbuf1_n sae_n SAE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong pull-down so sae_n falls early on the rising SAE
xbuf1_p sae_n SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, the falling SAE edge is not timed
xbuf2_n strobe sae_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, the reset edge is not timed
xbuf2_p strobe sae_n VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives tail and reset gates, about 3 fF

* input pair and tail
xtail tail strobe VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the pair, a wider tail gave no gain once kickback lowers the overdrive
xin_p drain_p INP tail VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um for about 8 mV of Vt sigma, minimum L keeps the kick charge down
xin_n drain_n INN tail VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xin_p

* latch
xlatch_np OUTN OUTP drain_p VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ near the trip at ss 1.08 V 0 C both outputs sit near mid-rail; at 1 um the previous decision moved the trip by 1.1 mV
xlatch_nn OUTP OUTN drain_n VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xlatch_np
xlatch_pp OUTN OUTP VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ scaled with the NMOS; 3 um and 1.8 um gave no further gain
xlatch_pn OUTP OUTN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matched to xlatch_pp

* reset high while SAE is low
xreset_op OUTP strobe VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ the low phase leaves nanoseconds to reset
xreset_on OUTN strobe VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xreset_op
xreset_dp drain_p strobe VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears the last decision from the pair drains
xreset_dn drain_n strobe VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xreset_dp

* reference side, a replica of the mux on a MIM capacitor
* The kick is shared by the local node before the pass gate conducts, so INN carries a wire load equal to the SA_IN route. Each 0.1 fF of difference moves the offset by about 1.5 mV.
xinn_wire INN VSS cparasitic c=1f
xrep_p INN VSS ref VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ replica of the selected mux PMOS, always on
xrep_n INN VDD ref VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ replica of the selected mux NMOS, always on
xoff1_p INN VDD ref VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ off replica of an unselected mux PMOS, matches SA_IN junction load
xoff1_n INN VSS ref VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ off replica of an unselected mux NMOS
xoff2_p INN VDD ref VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_p
xoff2_n INN VSS ref VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_n
xoff3_p INN VDD ref VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_p
xoff3_n INN VSS ref VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_n
xoff4_p INN VDD ref VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_p
xoff4_n INN VSS ref VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_n
xoff5_p INN VDD ref VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_p
xoff5_n INN VSS ref VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_n
xoff6_p INN VDD ref VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_p
xoff6_n INN VSS ref VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_n
xoff7_p INN VDD ref VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_p
xoff7_n INN VSS ref VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xoff1_n
xhold ref VSS cap_cmim w=3.2u l=3.2u $ about 16 fF, the selected bitline with its precharge and mux junctions
xsample ref SAE VREF VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ samples VREF while SAE is low and opens before the tail turns on
xdummy ref sae_n ref VDD sg13_lv_pmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ takes back the charge xsample releases, 0.2 um leaves 1 mV of offset at ss, tt, ff and sf
.ends sense_amp
