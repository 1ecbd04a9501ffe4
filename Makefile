# Arisegrom: compile images, build netlists, read back at the typical corner, run the tests
PYTHON ?= python3
export OPENBLAS_NUM_THREADS := 1
SIGNOFF ?= signoff
CONFIG := signoff/arisegrom.toml
XCASES := $(foreach n,1 2 3 4 5 6 7 8 9,xcase$(n))

.PHONY: all build netlists readback test signoff clean cases reference
all: readback

include flow/sequencer.mk

# Image compile, one folder an image
build/cases/%/strip.sp: tests/cases/%.hex $(wildcard romc/*.py)
	$(PYTHON) -m romc compile $< --out build/cases/$* $(if $(PLAN_$*),--plan $(PLAN_$*))
build/cases/%/plan.inc build/cases/%/columns.csv: build/cases/%/strip.sp
	@test -f $@

$(foreach x,$(XCASES),$(eval PLAN_$(x) := xcase))
PLAN_mismatch := mismatch
PLAN_default := readback

# Stimulus: the crosstalk and mismatch benches read three times on a 4.5 ns cycle, readback at 100 MHz
MARGIN_TIMING := --period 4.5e-9 --high 2.9e-9
build/cases/%/stimulus.inc: build/cases/%/plan.inc benches/stimulus.py
	$(PYTHON) benches/stimulus.py $< --out $@ $(MARGIN_TIMING) --columns build/cases/$*/columns.csv
build/cases/default/stimulus.inc: build/cases/default/plan.inc benches/stimulus.py
	$(PYTHON) benches/stimulus.py $< --out $@ --idle-after 4
build/cases/column/stimulus.inc: benches/column_plan.inc benches/stimulus.py
	$(PYTHON) benches/stimulus.py $< --out $@ --standby
# The dummy-heavy X7 image's own reads at 100 MHz, then standby
build/cases/xcase7/standby.inc: build/cases/xcase7/plan.inc benches/stimulus.py
	$(PYTHON) benches/stimulus.py $< --out $@ --standby

# Every row that a plan reads gets its full wordline driver in the slice; the others are stand-ins
PLANS := $(foreach c,$(XCASES) mismatch default,build/cases/$(c)/plan.inc) benches/column_plan.inc
build/slice/rom_slice.sp: netlist/make_slice.py benches/stimulus.py cells/wl_driver.sp cells/sense_amp.sp cells/precharge.sp $(PLANS)
	$(PYTHON) netlist/make_slice.py $@ --plans $(PLANS)

CASE_FILES := $(foreach c,$(XCASES) mismatch default allzero,build/cases/$(c)/strip.sp) \
	$(foreach c,$(XCASES) mismatch default,build/cases/$(c)/stimulus.inc) build/cases/column/stimulus.inc \
	build/cases/xcase7/standby.inc

netlists: build/slice/rom_slice.sp build/sequencer/sequencer.sp
build: netlists $(CASE_FILES)

# The built-in default image, read back at the typical corner
readback: build
	$(SIGNOFF) sim $(CONFIG) readback --corner tt

# Reference figures, outside CI: the benches as they ran before the stand-ins and the read benches' solver,
# in a copy under build/reference with every wordline driver and amplifier as its own instance
REFERENCE_DIR ?= build/reference
REFERENCE_BENCHES ?= xcase4 xcase6 mismatch readback
REFERENCE_CORNER ?= slow
REFERENCE_AT ?= --at vdd=1.08
reference: build
	rm -rf $(REFERENCE_DIR)
	mkdir -p $(REFERENCE_DIR)/build
	cp -rp benches cells signoff tests $(REFERENCE_DIR)/
	cp -rp build/cases build/sequencer $(REFERENCE_DIR)/build/
	$(PYTHON) netlist/make_slice.py $(REFERENCE_DIR)/build/slice/rom_slice.sp --full
	echo "* reference: the configuration's solver options alone" > $(REFERENCE_DIR)/benches/solver.inc
	cd $(REFERENCE_DIR) && for bench in $(REFERENCE_BENCHES); do \
	  /usr/bin/time -f "$$bench took %e s" $(SIGNOFF) sim signoff/arisegrom.toml $$bench -j 1 \
	    --samples $$(test $$bench = mismatch && echo 2 || echo 0) --corner $(REFERENCE_CORNER) $(REFERENCE_AT) || exit 1; done

# Regenerate the committed images (tests compare them)
cases:
	$(PYTHON) -m romc cases --out tests/cases

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
