* Solver of the read benches
* Trapezoidal integration at reltol 2e-4 gives the read benches the margins and access of gear at 1e-4
* in about half the time. Gear stays for the long standby run, where trapezoidal steps can ring.
.options method=trap reltol=2e-4
