# Final netlist of the routed sequencer, with every placed cell
# The flow's own 6_final.v leaves out every cell without signal pins, decap cells included.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_db $::env(FLOW_RESULTS)/6_final.odb
write_verilog $::env(ROUTED_VERILOG)
