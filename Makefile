# Arisegrom: compile images, build netlists, read back at the typical corner, run the tests
PYTHON ?= python3
export OPENBLAS_NUM_THREADS := 1
SIGNOFF ?= signoff
CONFIG := signoff/arisegrom.toml
XCASES := $(foreach n,1 2 3 4 5 6 7 8 9,xcase$(n))

.PHONY: all build netlists layout readback test signoff clean cases python-packages mismatch-long reference crossings crossings-doc element-table
all: readback

include flow/sequencer.mk

# Image compile, one folder an image
# The via map is the rule's target, so a build folder that lacks it, such as a planted fault's
# copy, compiles the image again.
build/cases/%/viamap.txt: tests/cases/%.hex $(wildcard romc/*.py) romc/fitted_slow.txt
	$(PYTHON) -m romc compile $< --out build/cases/$* $(if $(PLAN_$*),--plan $(PLAN_$*))
build/cases/%/strip.sp build/cases/%/plan.inc build/cases/%/columns.csv build/cases/%/strip.inc: build/cases/%/viamap.txt
	@test -f $@

$(foreach x,$(XCASES),$(eval PLAN_$(x) := xcase))
# The default image's worst column, moved into the strip, is read as the X images are
PLAN_worst_column := xcase
PLAN_mismatch := mismatch
PLAN_default := readback

# Stimulus: the crosstalk and mismatch benches read three times on a 5 ns cycle, and readback eight times on it
# The read ends by itself once the output latch has taken the decision, about 2.4 ns after the clock
# edge at slow 1.08 V, and the precharge of the bitlines, the replica bitline and the segments follows
# in the low phase. Below the specified supply (the 0.96 V rows) the deck's cycle is 10 ns. The first
# edge waits 5 ns after power-up, for the amplifiers' reference samples to settle, and each run stops
# two thirds of a cycle after its last edge.
MARGIN_TIMING := --period 5e-9 --high 2.5e-9 --tail 3e-9 --first-edge 5e-9 --low-supply-period 10e-9
build/cases/%/stimulus.inc: build/cases/%/plan.inc benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $< --out $@ $(MARGIN_TIMING) --columns build/cases/$*/columns.csv
# The short-high X bench: the read outlasts the clock's high phase at slow
build/cases/xcase6/stimulus_short.inc: build/cases/xcase6/plan.inc benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $< --out $@ --period 5e-9 --high 1.8e-9 --tail 3e-9 --first-edge 5e-9 --columns build/cases/xcase6/columns.csv
build/cases/default/stimulus.inc: build/cases/default/plan.inc benches/stimulus.py Makefile
	$(PYTHON) benches/stimulus.py $< --out $@ --idle-after 4 --period 5e-9 --high 2.5e-9 --first-edge 5e-9
build/cases/column/stimulus.inc: benches/column_plan.inc benches/stimulus.py
	$(PYTHON) benches/stimulus.py $< --out $@ --standby --first-edge 5e-9
# The first read after standby, at the datasheet's CE and A setups for the run's corner
build/cases/xcase6/first_read.inc: build/cases/xcase6/plan.inc benches/first_read_stimulus.py benches/stimulus.py doc/datasheet/timing.csv timing/characterise.toml
	$(PYTHON) benches/first_read_stimulus.py $< --timing doc/datasheet/timing.csv --corners timing/characterise.toml --out $@
# The first read after power-up and after standby from fully leaked segments (CE at its setup, and at the
# lead for a full-speed first read), at the datasheet's pin timing for the run's corner, and the reads after
# it on the shortest cycle
build/cases/xcase3/powerup_read.inc build/cases/xcase3/standby_read.inc build/cases/xcase3/lead_read.inc: build/cases/xcase3/%_read.inc: build/cases/xcase3/plan.inc \
		benches/wake_stimulus.py benches/first_read_stimulus.py benches/stimulus.py doc/datasheet/timing.csv timing/characterise.toml
	$(PYTHON) benches/wake_stimulus.py $< --start $* --timing doc/datasheet/timing.csv --corners timing/characterise.toml --out $@
# The dummy-heavy X7 image's own reads at 100 MHz, then standby
build/cases/xcase7/standby.inc: build/cases/xcase7/plan.inc benches/stimulus.py
	$(PYTHON) benches/stimulus.py $< --out $@ --standby --first-edge 5e-9

# Every row that a plan reads gets its full wordline driver in the slice; the others are stand-ins
PLANS := $(foreach c,$(XCASES) mismatch default worst_column,build/cases/$(c)/plan.inc) benches/column_plan.inc
build/slice/rom_slice.sp: netlist/make_slice.py benches/stimulus.py cells/wl_driver.sp cells/sense_amp.sp cells/precharge.sp $(PLANS)
	$(PYTHON) netlist/make_slice.py $@ --plans $(PLANS)

CASE_FILES := $(foreach c,$(XCASES) mismatch default allzero worst_column,build/cases/$(c)/strip.sp build/cases/$(c)/strip.inc) \
	$(foreach c,$(XCASES) mismatch default worst_column,build/cases/$(c)/stimulus.inc) build/cases/column/stimulus.inc \
	build/cases/xcase6/stimulus_short.inc build/cases/xcase7/standby.inc build/cases/xcase6/first_read.inc \
	build/cases/xcase3/powerup_read.inc build/cases/xcase3/standby_read.inc build/cases/xcase3/lead_read.inc

# Drawn strips, one leaf cell an image, tiled by Magic from the via map
# Magic exits 0 after a script error, so the rule checks that the cell was written.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
STRIP_IMAGES := $(XCASES) mismatch default allzero worst_column
build/layout/rom_strip_%.mag: build/cases/%/viamap.txt layout/strip.tcl $(wildcard layout/*.mag)
	@mkdir -p build/layout
	@rm -f $@
	STRIP_VIAMAP=$< STRIP_NAME=rom_strip_$* STRIP_OUT=build/layout \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/strip.tcl < /dev/null > build/layout/rom_strip_$*.log 2>&1 \
		&& test -f $@ || { cat build/layout/rom_strip_$*.log; exit 1; }

layout: $(foreach c,$(STRIP_IMAGES),build/layout/rom_strip_$(c).mag)

# The via maps are intermediate files of the pattern rules, which make would delete after a build, so
# the next make would compile and draw every strip again
.SECONDARY: $(foreach c,$(STRIP_IMAGES),build/cases/$(c)/viamap.txt)

netlists: build/slice/rom_slice.sp build/sequencer/sequencer.sp
build: netlists $(CASE_FILES) layout

# The built-in default image, read back at the typical corner
readback: build
	$(SIGNOFF) sim $(CONFIG) readback --corner tt

# Reference figures, outside CI: the benches as they ran before the stand-ins and the read benches' solver,
# in a copy under build/reference with every wordline driver and amplifier as its own instance; the full
# slice with gear takes readback past the bench's 15 minutes on a busy machine, so the copy allows an hour
REFERENCE_DIR ?= build/reference
REFERENCE_BENCHES ?= xcase4 xcase6 mismatch readback
REFERENCE_CORNER ?= slow
REFERENCE_AT ?= --at vdd=1.08
reference: build
	rm -rf $(REFERENCE_DIR)
	mkdir -p $(REFERENCE_DIR)/build
	cp -rp benches cells layout signoff tests $(REFERENCE_DIR)/
	cp -rp build/cases build/sequencer build/layout $(REFERENCE_DIR)/build/
	$(PYTHON) netlist/make_slice.py $(REFERENCE_DIR)/build/slice/rom_slice.sp --full --plans $(PLANS)
	echo "* reference: the configuration's solver options alone" > $(REFERENCE_DIR)/benches/solver.inc
	sed -i 's/^minutes = 15$$/minutes = 60/' $(REFERENCE_DIR)/signoff/arisegrom.toml
	cd $(REFERENCE_DIR) && for bench in $(REFERENCE_BENCHES); do \
	  /usr/bin/time -f "$$bench took %e s" $(SIGNOFF) sim signoff/arisegrom.toml $$bench -j 1 \
	    --samples $$(test $$bench = mismatch && echo 2 || echo 0) --corner $(REFERENCE_CORNER) $(REFERENCE_AT) || exit 1; done

# The model's values fitted at slow, which the compiler reads for each column's predicted margin; outside
# CI, and committed with this generator
ELEMENT_TABLE_RUN := build/signoff/element_table
element-table: build
	rm -rf $(ELEMENT_TABLE_RUN)
	$(SIGNOFF) sim $(CONFIG) model --corner slow --out $(ELEMENT_TABLE_RUN)
	{ echo "# The model's values fitted at slow 1.08 V 0 C, written by make element-table from the model bench"; \
	  echo "# (signoff sim $(CONFIG) model --corner slow), block runs of the schematic timing block, bit path and"; \
	  echo "# kit drivers and of the extracted X6 strip; do not edit"; \
	  cat $(ELEMENT_TABLE_RUN)/spec/model/slow/fit.txt; } > romc/fitted_slow.txt

# Regenerate the committed images (tests compare them)
cases:
	$(PYTHON) -m romc cases --out tests/cases

# Python packages that the tests import, installed when missing
TEST_PACKAGES := pytest numpy
python-packages:
	@for package in $(TEST_PACKAGES); do \
		$(PYTHON) -c "import $$package" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check $$package || exit 1; \
	done

test: build python-packages
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

# Design review R7: 200 fixed-seed mismatch samples at slow, outside CI, recorded in doc/
# A failing sample must not stop the record, so the run's status is left to the record script.
LONG_SAMPLES := 200
LONG_JOBS ?= 2
mismatch-long: build
	-$(SIGNOFF) sim $(CONFIG) mismatch --corner slow --samples $(LONG_SAMPLES) -j $(LONG_JOBS) --out build/signoff/mismatch_long
	$(PYTHON) benches/mismatch_record.py build/signoff/mismatch_long/spec/mismatch --expect $(LONG_SAMPLES) --out doc/mismatch_long.csv

# The crossings of the specified ranges, outside CI: the shortest bench of each block at each crossing.
# The run's source is taken before it starts, since the tree may change while it runs. A missed row
# must not stop the record, so the verdict is left to the table, which prints it.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_DIR ?= build/signoff/crossings
CROSSINGS_JOBS ?= 3
crossings: build
	source="commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	$(SIGNOFF) run $(CROSSINGS_CONFIG) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_DIR); \
	printf '%s\n%s\n' "$$source" "signoff run $(CROSSINGS_CONFIG) -j $(CROSSINGS_JOBS)" > $(CROSSINGS_DIR)/source.txt
	$(MAKE) crossings-doc

crossings-doc:
	$(PYTHON) crossings/table.py $(CROSSINGS_DIR) --config $(CROSSINGS_CONFIG) --findings crossings/findings.rst --out doc/crossings.rst

# Pin timing for the datasheet, outside CI: setup and hold on the sequencer with the lines it drives,
# the CE lead for a full-speed first read after standby, the shortest clock phases and cycle and the
# power-up wait on the slice, tabulated in doc/datasheet/timing.csv
CHARACTERISE_CONFIG := timing/characterise.toml
CHARACTERISE_DIR ?= build/signoff/characterise
CHARACTERISE_CORNERS ?= slow fast tt
CHARACTERISE_JOBS ?= 2
comma := ,
empty :=
space := $(empty) $(empty)
.PHONY: characterise
build/timing/sequencer_loaded.sp: timing/sequencer_loads.py netlist/make_slice.py
	$(PYTHON) timing/sequencer_loads.py $@

characterise: build build/timing/sequencer_loaded.sp
	$(SIGNOFF) sim $(CHARACTERISE_CONFIG) timing_setup timing_first timing_cycle powerup --corner $(subst $(space),$(comma),$(CHARACTERISE_CORNERS)) \
		-j $(CHARACTERISE_JOBS) --out $(CHARACTERISE_DIR)
	$(PYTHON) timing/table.py $(CHARACTERISE_DIR) --corners $(CHARACTERISE_CORNERS) --csv doc/datasheet/timing.csv

clean:
	rm -rf build

# Datasheet: the figures of a whole signoff run, taken into committed CSVs, then the plots, the strip's
# layout view, the area estimate and doc/datasheet.rst. The read waveform comes from a run of its own.
DATASHEET := doc/datasheet
DATASHEET_WORK := build/datasheet
DATASHEET_PACKAGES := matplotlib
DATASHEET_STRIP := rom_strip_xcase8
WAVE_RUN := $(DATASHEET_WORK)/wave
WAVE_AT := --corner slow --at vdd=1.08
PYTHON_EXE ?= python3

.PHONY: datasheet datasheet-data datasheet-packages
datasheet-data:
	@test -n "$(RUN)" || { echo "usage: make datasheet-data RUN=build/signoff/arisegrom"; exit 1; }
	$(PYTHON) $(DATASHEET)/tables.py $(RUN) --config $(CONFIG) --out $(DATASHEET)

datasheet-packages:
	@for package in $(DATASHEET_PACKAGES); do \
		$(PYTHON) -c "import $$package" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check $$package || exit 1; \
	done

$(DATASHEET_WORK)/$(DATASHEET_STRIP).gds: build/layout/$(DATASHEET_STRIP).mag $(DATASHEET)/strip_gds.tcl
	@mkdir -p $(DATASHEET_WORK)
	@rm -f $@
	STRIP_CELL=$(DATASHEET_STRIP) STRIP_GDS=$@ LAYOUT_PATH=build/layout:layout \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) $(DATASHEET)/strip_gds.tcl < /dev/null > $(DATASHEET_WORK)/strip_gds.log 2>&1 \
		&& test -f $@ || { cat $(DATASHEET_WORK)/strip_gds.log; exit 1; }

datasheet: build datasheet-packages $(DATASHEET_WORK)/$(DATASHEET_STRIP).gds
	$(PYTHON_EXE) $(DATASHEET)/strip_image.py $(DATASHEET_WORK)/$(DATASHEET_STRIP).gds --work $(DATASHEET_WORK) \
		--whole $(DATASHEET)/strip_whole.png --detail $(DATASHEET)/strip_detail.png --size $(DATASHEET)/strip_size.csv
	$(PYTHON) $(DATASHEET)/area.py --strip $(DATASHEET)/strip_size.csv --slice build/slice/rom_slice.sp \
		--sequencer build/sequencer/sequencer.sp --kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell --out $(DATASHEET)/area.csv
	$(PYTHON) $(DATASHEET)/pin_loads.py --sequencer build/sequencer/sequencer.sp --out-latch cells/out_latch.sp --timing-block cells/pulse_gen.sp \
		--kit $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell --out $(DATASHEET)/pin_loads.csv
	$(SIGNOFF) sim $(CONFIG) xcase6 $(WAVE_AT) -j 1 --out $(WAVE_RUN)
	$(PYTHON) $(DATASHEET)/read_wave.py $(WAVE_RUN)/spec/xcase6/slow_vdd_1.08 --startup $(WAVE_RUN)/spice \
		--work $(DATASHEET_WORK)/wave_deck --out $(DATASHEET)/read_wave.png \
		--caption "X6 at slow 1.08 V 0 C: signoff sim $(CONFIG) xcase6 $(WAVE_AT), rerun from a copy of its deck that saves these nodes; schematic slice, extracted strip"
	$(PYTHON) $(DATASHEET)/plots.py --xcases $(DATASHEET)/xcase_runs.csv --margins-png $(DATASHEET)/margins.png \
		--mismatch doc/mismatch_long.csv --histogram-png $(DATASHEET)/mismatch.png
	$(PYTHON) $(DATASHEET)/build.py --template $(DATASHEET)/template.rst --folder $(DATASHEET) --out doc/datasheet.rst

# Sequencer in Icarus: reset test and the bench around the macro model on the default image
# The model's fitted values at the typical corner are committed, so that the logic bench needs no
# block runs; logic-fit writes them again from the model bench.
.PHONY: logic logic-fit flow
LOGIC_FIT ?= tests/cases/model_fit_tt.txt
logic: build/cases/default/viamap.txt
	$(PYTHON) tb/run_logic.py --image tests/cases/default.hex --report build/cases/default/columns.csv \
		--fit $(LOGIC_FIT)

logic-fit: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/signoff/logic_fit
	cp build/signoff/logic_fit/spec/model/tt/fit.txt tests/cases/model_fit_tt.txt

# Sequencer through the kit's stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) flow/run_flow.py --work build/flow
