SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
.DELETE_ON_ERROR:

SIGNOFF := signoff
CORNER ?= tt
DESIGN_BENCHES := detpair cmp cal codesweep drivesweep headroom settle cmp_offset det_cal units

.PHONY: all setup logic pa_cal model model-mismatch agree logic-bench flow datasheet test pytest logic-test signoff runtime $(DESIGN_BENCHES) attempt crossings cmp-grid fingers layout layout-png extract clean FORCE

all: pa_cal

# PYTHON ENVIRONMENT
# Every recipe, and every bench that signoff starts from here, finds the
# environment's python3 first. No pip cache, so that an empty HOME is enough.
VENV ?= build/venv
VENV_READY := $(VENV)/.installed
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1

$(VENV_READY): pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test,layout]'
	touch $@

# SET-UP
# The environment, the logic for d_cosim, both layouts and the merged
# extraction of the core, each made once.
GDS := build/layout/cavpa_det.gds build/layout/cavpa_pa.gds
MERGED := build/extracted/cavpa_pa_merged.spice

setup: $(VENV_READY) logic $(GDS) $(MERGED)

logic:
	$(MAKE) -C rtl

# WHOLE CIRCUIT AT ONE CORNER
pa_cal: setup
	$(SIGNOFF) sim signoff/cavpa.toml pa_cal --corner $(CORNER) --out build/sim/pa_cal.$(CORNER)

# MODEL AND LOGIC AT ONE CORNER
model agree: setup
	$(SIGNOFF) sim signoff/cavpa.toml $@ --corner $(CORNER) --out build/sim/$@.$(CORNER)

# The model's fixed-seed mismatch run at ss_hot, where the top of the code
# range is nearest the balance.
model-mismatch: runs/model_mismatch.ss_hot.txt

runs/model_mismatch.%.txt: setup FORCE
	mkdir -p runs
	echo "# Written by make model-mismatch: the model bench over 20 fixed-seed samples at $*" > $@
	$(SIGNOFF) sim signoff/cavpa.toml model --corner $* --samples 20 --out build/sim/model_mismatch.$* | tee -a $@

logic-bench:
	bash model/run_logic.sh

flow:
	bash rtl/flow/run_flow.sh

# DATASHEET
# The curves and the table of rows are made from the last make signoff in this
# working copy; DATASHEET_RUN names that run in the datasheet.
DATASHEET_RUN ?= make signoff in a working copy
datasheet: $(VENV_READY)
	python3 doc/plots.py
	python3 doc/tables.py --run "$(DATASHEET_RUN)"

# WHAT CI RUNS
test: setup pytest logic-test signoff

pytest: $(VENV_READY)
	python3 -m pytest -q tests

logic-test:
	$(MAKE) -C rtl test

# Every configuration in signoff/ is run. The pending list is printed whatever
# the verdict, and any failing verdict fails the target.
CONFIGS := $(wildcard signoff/*.toml)

signoff: setup
	@status=0; for config in $(filter-out signoff/cavpa.limits.toml,$(CONFIGS)); do \
	    $(SIGNOFF) run $$config || status=$$?; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# RUN TIME
# ngspice CPU time of every bench run left under build/signoff by the last
# sign-off.
runtime:
	python3 doc/runtime.py build/signoff

# DESIGN BENCHES
# Each prints its figures at CORNER and keeps them under runs/, where the
# results quoted in doc/ are taken from. AT sets bench parameters, such as
# AT=code=25.
AT_SUFFIX = $(if $(AT),.$(subst =,,$(subst $(comma),_,$(AT))))
RUN = $@.$(CORNER)$(AT_SUFFIX)
RECORD = runs/$(RUN).txt
comma := ,

$(DESIGN_BENCHES): $(VENV_READY) logic
	mkdir -p runs
	echo "# Written by make $@ CORNER=$(CORNER)$(if $(AT), AT=$(AT))" > $(RECORD)
	$(SIGNOFF) sim benches/design.toml $@ --corner $(CORNER) $(if $(AT),--at $(AT)) --out build/design/$(RUN) | tee -a $(RECORD)

# ATTEMPTS
# An attempt at a missed row is a patch of the design and one bench at one
# corner. The patch is applied to a copy of the committed tree under build/,
# whose logic is built afresh, and its layout drawn and extracted for a
# configuration that simulates the drawn blocks from their extraction. The
# record under runs/attempts/ names the patch, the commit and the bench.
# make attempt PATCH=runs/attempts/psat_slow.1.patch BENCH=headroom CORNER=ss_hot AT=code=31
CONFIG ?= benches/design.toml
ATTEMPT = $(basename $(notdir $(PATCH)))
ATTEMPT_RUN = $(ATTEMPT).$(BENCH).$(CORNER)$(AT_SUFFIX)
ATTEMPT_COPY = build/attempt/$(ATTEMPT_RUN)

# The copy uses this working copy's environment, which it must never rebuild.
ATTEMPT_VENV = VENV=$(abspath $(VENV)) -o $(abspath $(VENV_READY))

attempt: $(VENV_READY)
	test -f "$(PATCH)" && test -n "$(BENCH)"
	rm -rf $(ATTEMPT_COPY) && mkdir -p $(ATTEMPT_COPY) runs/attempts
	git archive HEAD | tar -x -C $(ATTEMPT_COPY)
	patch -d $(ATTEMPT_COPY) -p1 < $(PATCH)
	$(MAKE) -C $(ATTEMPT_COPY) $(ATTEMPT_VENV) logic $(if $(filter-out benches/design.toml,$(CONFIG)),layout extract) > $(ATTEMPT_COPY).setup.log 2>&1
	echo "# Written by make attempt PATCH=$(PATCH) BENCH=$(BENCH) CORNER=$(CORNER)$(if $(AT), AT=$(AT))$(if $(filter-out benches/design.toml,$(CONFIG)), CONFIG=$(CONFIG)) on commit $$(git rev-parse --short HEAD)" > runs/attempts/$(ATTEMPT_RUN).txt
	cd $(ATTEMPT_COPY) && $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT)) --out ../$(ATTEMPT_RUN).out | tee -a $(CURDIR)/runs/attempts/$(ATTEMPT_RUN).txt

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's
# ranges, outside CI. make -j4 crossings runs four at a time.
CROSSING_CORNERS := ss_cold ff_hot_low ss_passive_bcs ff_passive_wcs
CROSSING_BENCHES := sparam drivesweep startup settle det cmp_offset cal
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),runs/crossings/$(bench).$(corner).txt))

crossings: $(CROSSING_RUNS)

runs/crossings/%.txt: setup FORCE
	mkdir -p runs/crossings
	echo "# Written by make crossings" > $@
	$(SIGNOFF) sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --out build/crossings/$* | tee -a $@

# COMPARATOR GRID
# det_cal at the 27 crossings of process, both supplies and temperature, with
# the comparator at the detectors' own common mode, outside CI.
GRID_CORNERS := $(foreach process,tt ss ff,$(foreach temp,cold room hot,$(foreach supply,low mid high,$(process)_$(temp)_$(supply))))

cmp-grid: $(foreach corner,$(GRID_CORNERS),runs/cmp_grid/det_cal.$(corner).txt)

runs/cmp_grid/det_cal.%.txt: setup FORCE
	mkdir -p runs/cmp_grid
	echo "# Written by make cmp-grid" > $@
	$(SIGNOFF) sim benches/cmp_grid.toml det_cal --corner $* --out build/cmp_grid/$* | tee -a $@

FORCE:

# LAYOUT
# Magic draws the detector pair and the power-stage core from the kit's device
# generators.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/finish_gds.py | $(VENV_READY)
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl > $*.log 2>&1
	python3 layout/finish_gds.py build/layout/$*_magic.gds $@

# Magic extracts the core finger by finger. Each device's fingers are gathered
# into one instance of m fingers, which simulates about ten times faster.
extract: $(MERGED)

$(MERGED): build/layout/cavpa_pa.gds layout/extract.toml layout/merge_fingers.py | $(VENV_READY)
	$(SIGNOFF) extract layout/extract.toml cavpa_pa
	python3 layout/merge_fingers.py build/extracted/cavpa_pa.spice $@

# FINGER BY FINGER
# sparam at tt and ff_cold on Magic's own netlist of the core, one device a
# finger, beside the same runs on the signed-off view.
FINGER_RUNS := $(foreach corner,tt ff_cold,runs/fingers/sparam_fingers.$(corner).txt runs/fingers/sparam_signed.$(corner).txt)

fingers: $(FINGER_RUNS)

runs/fingers/sparam_fingers.%.txt: $(MERGED) setup FORCE
	mkdir -p runs/fingers
	echo "# Written by make fingers: Magic's finger-by-finger netlist of the core" > $@
	$(SIGNOFF) sim benches/fingers.toml sparam --corner $* --out build/fingers/fingers.$* | tee -a $@

runs/fingers/sparam_signed.%.txt: $(MERGED) setup FORCE
	mkdir -p runs/fingers
	echo "# Written by make fingers: the signed-off view of the core (signoff/cavpa.toml)" > $@
	$(SIGNOFF) sim signoff/cavpa.toml sparam --corner $* --out build/fingers/signed.$* | tee -a $@

layout-png: $(GDS)
	python3 layout/snapshot.py build/layout/cavpa_det.gds doc/cavpa_det_layout.png
	python3 layout/snapshot.py build/layout/cavpa_pa.gds doc/cavpa_pa_layout.png 1800x220

clean:
	rm -rf build
