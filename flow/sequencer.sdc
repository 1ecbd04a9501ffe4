# Sequencer timing constraints

# Read clock
# The macro reads at 100 MHz, the cycle of the readback bench.
set period 10.0
create_clock -name clk -period $period [get_ports CLK]

# Input latch gate, CLK through the gate that also shuts the latches during a read
# The clock tree builder stops at that gate, and its output drives all eleven input latches,
# past the Liberty fanout limit of 8. A clock on the gate's output gives the tree a root there.
set shut_driver [get_pins -of_objects [get_nets inputs_shut] -filter "direction == output"]
create_generated_clock -name inputs_shut -combinational -source [get_ports CLK] $shut_driver

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Address, enable and reset
# The level above launches them at the rising edge. The input latches are shut then and
# open when CLK falls, so the latest arrival only has to beat the next rising edge.
set inputs [get_ports {A[*] CE RST_N}]
set_input_delay -clock clk -max [expr 0.4 * $period] $inputs
set_input_delay -clock clk -min 0.5 $inputs

# Address and enables to the macro, needed before the rising edge that starts the read
set static_outputs [get_ports {RA[*] YSEL[*] YSEL_N[*] SEL_EN}]
set_output_delay -clock clk -max 1.0 $static_outputs
set_output_delay -clock clk -min 0.0 $static_outputs

# Read hold to the timing block
# The timing block releases the precharge on (CLK & SEL_EN) | HOLD, so HOLD must be high before
# CLK falls at the shortest high phase of the short-clock bench (1.8 ns). It is bounded at 1 ns
# from CLK, clock latency included, and carries no output delay of its own.
set_max_delay 1.2 -from [get_clocks clk] -to [get_ports HOLD]

# Return from the output latches
# TAKEN is asynchronous: the output latches raise it a delay after the read starts that
# depends on the corner and the image, not on an edge of CLK. It keeps a bound instead, from
# the port to HOLD, the sense latch and the input latches. TAKEN sets the sense latch, which
# is left unclocked for the same reason.
set returns [get_ports TAKEN]
set_max_delay 2.0 -ignore_clock_latency -from $returns
set_false_path -hold -from $returns
