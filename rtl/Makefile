BUILD := ../build/rtl
TESTS := reset_phase_tb search_tb

VERILATOR_FLAGS := --top-module cavpa_sar_cosim --x-initial 0 -Wall -Wno-DECLFILENAME

.PHONY: all test clean

all: $(BUILD)/cavpa_sar.so

# vlnggen names its output after the first source ending in .v, so the source is
# passed through a link of that name.
$(BUILD)/cavpa_sar.so: cavpa_sar.sv
	rm -rf $(BUILD)/cavpa_sar_obj_dir $@
	mkdir -p $(BUILD)
	ln -sf ../../rtl/cavpa_sar.sv $(BUILD)/cavpa_sar.v
	cd $(BUILD) && ngspice -- vlnggen $(VERILATOR_FLAGS) cavpa_sar.v
	test -f $@

# A testbench passes only if its last line reports at least one pass and no failure.
test:
	mkdir -p $(BUILD)/tests
	@status=0; \
	for bench in $(TESTS); do \
	    iverilog -g2012 -Wall -Wno-timescale -I ../tests/logic -o $(BUILD)/tests/$$bench.vvp \
	        ../tests/logic/$$bench.sv cavpa_sar.sv || exit 1; \
	    vvp -n $(BUILD)/tests/$$bench.vvp > $(BUILD)/tests/$$bench.log 2>&1; \
	    tail -n 1 $(BUILD)/tests/$$bench.log | sed "s/^/$$bench: /"; \
	    tail -n 1 $(BUILD)/tests/$$bench.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$' || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)
