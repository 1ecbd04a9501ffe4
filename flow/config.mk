# Sequencer through the kit's stock OpenROAD flow
# flow/run_flow.py passes FLOW_NETLIST, the gate netlist of flow/synth.tcl as Verilog, so
# that the routed block holds the same cells as the transistor slice. ORFS's own synthesis
# would turn each clearable latch into a plain latch behind gating logic.
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)
export VERILOG_FILES = $(FLOW_NETLIST)
export SDC_FILE = $(FLOW_SOURCE)/sequencer.sdc

# Corners and repair
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Floorplan
# The platform's power grid needs a core over about 55 um wide for its TopMetal1 straps,
# so the 46 cells sit in a sparse core.
export CORE_UTILIZATION = 10
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Detailed router seed, fixed so that a run routes the same way each time
export OR_SEED = 1
