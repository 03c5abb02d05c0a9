SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF := signoff
CORNER ?= tt
DESIGN_BENCHES := detpair cmp cal codesweep drivesweep settle

.PHONY: all logic pa_cal test pytest logic-test signoff $(DESIGN_BENCHES) clean

all: pa_cal

logic:
	$(MAKE) -C rtl

# WHOLE CIRCUIT AT ONE CORNER
pa_cal: logic
	$(SIGNOFF) sim signoff/cavpa.toml pa_cal --corner $(CORNER)

# WHAT CI RUNS
test: logic pytest logic-test signoff

pytest:
	python3 -m pytest -q tests

logic-test:
	$(MAKE) -C rtl test

# The pending list is printed whatever the verdict, and the verdict is kept.
signoff: logic
	@status=0; $(SIGNOFF) run signoff/cavpa.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# DESIGN BENCHES
# Each prints its figures at CORNER and keeps them under runs/, where the
# results quoted in doc/ are taken from. AT sets bench parameters, such as
# AT=code=25.
RECORD = runs/$@.$(CORNER)$(if $(AT),.$(subst =,,$(subst $(comma),_,$(AT)))).txt
comma := ,

$(DESIGN_BENCHES): logic
	mkdir -p runs
	echo "# Written by make $@ CORNER=$(CORNER)$(if $(AT), AT=$(AT))" > $(RECORD)
	$(SIGNOFF) sim benches/design.toml $@ --corner $(CORNER) $(if $(AT),--at $(AT)) --out build/design/$@.$(CORNER) | tee -a $(RECORD)

clean:
	rm -rf build
