# Sequencer gate netlist as kit standard cells

SEQUENCER_DIR ?= build/sequencer
SEQUENCER_PORTS := CLK CE RST_N $(addprefix A,0 1 2 3 4 5 6 7 8 9) TAKEN \
	SEL_EN HOLD $(addprefix YSEL,0 1 2 3 4 5 6 7) \
	$(addprefix YSEL_N,0 1 2 3 4 5 6 7) $(addprefix RA,0 1 2 3 4 5 6)

$(SEQUENCER_DIR)/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "sequencer.mk: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp SEQUENCER_RTL=rtl/sequencer.sv SEQUENCER_JSON=$@ \
		yosys -q -l $(@D)/yosys.log -c flow/synth.tcl

$(SEQUENCER_DIR)/sequencer.sp: $(SEQUENCER_DIR)/sequencer.json flow/netlist_to_spice.py
	python3 flow/netlist_to_spice.py --top sequencer --source rtl/sequencer.sv \
		--ports $(SEQUENCER_PORTS) --output $@ $<
