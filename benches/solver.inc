* Solver of the read benches
* Trapezoidal integration at reltol 2e-4 gives the read benches the margins and access of gear at 1e-4
* in about half the time, and a truncation-error factor of 10 in place of 7 takes an eighth fewer
* iterations with margins within 1 mV and access within 0.6% (Bench run time). Gear stays for the long
* standby run, where trapezoidal steps can ring.
.options method=trap reltol=2e-4 trtol=10
