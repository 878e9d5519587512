# hawsegsar build: netlists from the xschem schematics and the sequencer for d_cosim
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := sampler residue_amp fine_dac comparator
BUILD := build

.PHONY: all cells rtl test signoff clean selfcal
all: cells rtl

cells: $(CELLS:%=$(BUILD)/cells/%.spice)

# xschem comments out the top .subckt, so it is restored here for use by the SPICE above
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(BUILD)/cells/raw $< >$(BUILD)/cells/raw/$*.log 2>&1
	@! grep -q 'IS MISSING' $(BUILD)/cells/raw/$*.spice || { grep 'IS MISSING' $(BUILD)/cells/raw/$*.spice; exit 1; }
	sed -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    -e '/^\*\*\.subckt /{s/^\*\*//;:a' -e 'n;s/^\*+/+/;ta' -e '}' $(BUILD)/cells/raw/$*.spice >$@

# one wrapper, built once for each whole-converter bench with its tester's parameters
COSIM_SOURCES := rtl/sequencer.sv benches/cosim/endpoint_tester.sv benches/cosim/converter_top.sv
rtl: $(BUILD)/cosim/selfcal_top.vvp $(BUILD)/cosim/segment7_top.vvp $(BUILD)/cosim/power_top.vvp

$(BUILD)/cosim/selfcal_top.vvp: $(COSIM_SOURCES)
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -o $@ $(COSIM_SOURCES)

$(BUILD)/cosim/segment7_top.vvp: $(COSIM_SOURCES)
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Pconverter_top.CALIBRATE=0 -Pconverter_top.CODES='"codes.hex"' -o $@ $(COSIM_SOURCES)

$(BUILD)/cosim/power_top.vvp: $(COSIM_SOURCES)
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Pconverter_top.CALIBRATE=0 -Pconverter_top.CONVERSIONS=8 -o $@ $(COSIM_SOURCES)

# the project's tests, then signoff on every configuration; the pending list is printed first
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	python3 -m pytest -p no:cacheprovider -q tests
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the main job: calibration and the four segment-7 conversions at the typical corner
selfcal: all
	signoff sim signoff/hawsegsar.toml selfcal --corner tt

clean:
	rm -rf $(BUILD)
