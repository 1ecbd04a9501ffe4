# Sequencer gate netlist as kit standard cells, and the routed block of the stock flow

SEQUENCER_DIR ?= build/sequencer
SEQUENCER_PORTS := CLK CE RST_N $(addprefix A,0 1 2 3 4 5 6 7 8 9) TAKEN SEL_EN HOLD \
	$(addprefix YSEL,0 1 2 3 4 5 6 7) $(addprefix YSEL_N,0 1 2 3 4 5 6 7) \
	$(addprefix RA,0 1 2 3 4 5 6)

$(SEQUENCER_DIR)/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "sequencer.mk: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp SEQUENCER_RTL=rtl/sequencer.sv SEQUENCER_JSON=$@ \
		yosys -q -l $(@D)/yosys.log -c flow/synth.tcl

# Synthesis netlist, for the test against the RTL
$(SEQUENCER_DIR)/sequencer_synth.sp: $(SEQUENCER_DIR)/sequencer.json flow/netlist_to_spice.py
	python3 flow/netlist_to_spice.py --top sequencer --source rtl/sequencer.sv \
		--ports $(SEQUENCER_PORTS) --output $@ $<

# Routed netlist, for the slice: the final netlist of a flow run of its own, with every routed
# net's extracted capacitance
# The run has its own folder, because the flow bench empties build/flow. It uses one core and
# the flow's fixed router seed, so that it routes the same way each time.
SEQUENCER_ROUTE_DIR := $(SEQUENCER_DIR)/flow
SEQUENCER_ROUTE_RESULTS := $(SEQUENCER_ROUTE_DIR)/results/ihp-sg13g2/sequencer/base
SEQUENCER_FLOW_FILES := flow/config.mk flow/sequencer.sdc flow/fastroute.tcl flow/make_tracks.tcl \
	flow/flow_timing.tcl flow/run_flow.py flow/write_routed.tcl

$(SEQUENCER_ROUTE_DIR)/sequencer_routed.v: $(SEQUENCER_DIR)/sequencer.json $(SEQUENCER_FLOW_FILES)
	@test -n "$(FLOW_HOME)" || { echo "sequencer.mk: FLOW_HOME is not set" >&2; exit 1; }
	rm -f $@
	python3 flow/run_flow.py --work $(SEQUENCER_ROUTE_DIR) --cores 1 > $(SEQUENCER_ROUTE_DIR).log 2>&1 \
		|| { tail -30 $(SEQUENCER_ROUTE_DIR).log; exit 1; }
	FLOW_RESULTS=$(SEQUENCER_ROUTE_RESULTS) FLOW_HOME=$(FLOW_HOME) ROUTED_VERILOG=$@ \
		openroad -no_init -no_splash -exit flow/write_routed.tcl > $(SEQUENCER_ROUTE_DIR)/write_routed.log 2>&1 \
		&& test -f $@ || { cat $(SEQUENCER_ROUTE_DIR)/write_routed.log; exit 1; }

$(SEQUENCER_DIR)/sequencer.sp: $(SEQUENCER_ROUTE_DIR)/sequencer_routed.v flow/routed_to_spice.py flow/netlist_to_spice.py
	python3 flow/routed_to_spice.py $< --spef $(SEQUENCER_ROUTE_RESULTS)/6_final.spef --top sequencer \
		--ports $(SEQUENCER_PORTS) --output $@
