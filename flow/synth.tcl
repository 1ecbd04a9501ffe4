# Sequencer synthesis onto the SG13G2 standard cells
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set source $::env(SEQUENCER_RTL)
set netlist $::env(SEQUENCER_JSON)
set latch_map [file rootname $netlist]_latch_map.v

# Map clear_latch and set_latch straight onto the generic clearable latches so
# that dfflibmap picks sg13g2_dllrq_1 and sg13g2_dlhrq_1. read_slang would build
# them as plain latches with the clear gating their enable and data.
set map_file [open $latch_map w]
puts $map_file "module clear_latch (input GATE_N, input RESET_B, input D, output Q);"
puts $map_file "  \\\$_DLATCH_NN0_ _TECHMAP_REPLACE_ (.E(GATE_N), .R(RESET_B), .D(D), .Q(Q));"
puts $map_file "endmodule"
puts $map_file "module set_latch (input GATE, input RESET_B, output Q);"
puts $map_file "  \\\$_DLATCH_PN0_ _TECHMAP_REPLACE_ (.E(GATE), .R(RESET_B), .D(1'b1), .Q(Q));"
puts $map_file "endmodule"
close $map_file

# Read
read_liberty -lib $liberty
read_slang -j 1 --top sequencer --blackboxed-module clear_latch --blackboxed-module set_latch $source
techmap -map $latch_map t:clear_latch t:set_latch
hierarchy -check -top sequencer

# Generic synthesis
synth -top sequencer -flatten

# Technology mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Buffer any output that shares its net with another, so that every output has its own cell
insbuf -buf sg13g2_buf_1 A X
opt_clean

# Checks
check -assert -mapped
select -assert-count 11 t:sg13g2_dllrq_1
select -assert-count 2 t:sg13g2_dlhrq_1
select -assert-none {t:$_*}

stat -liberty $liberty
write_json $netlist
