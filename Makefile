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

signoff: logic
	$(SIGNOFF) run signoff/cavpa.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# DESIGN BENCHES
# Each prints its figures at CORNER and keeps them under runs/, where the
# results quoted in doc/ are taken from.
$(DESIGN_BENCHES): logic
	mkdir -p runs
	$(SIGNOFF) sim benches/design.toml $@ --corner $(CORNER) | tee runs/$@.$(CORNER).txt

clean:
	rm -rf build
