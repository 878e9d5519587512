# hawsegsar build: netlists from the xschem schematics and the sequencer for d_cosim
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := sampler residue_amp fine_dac comparator
BUILD := build

.PHONY: all cells rtl test signoff clean selfcal
all: cells rtl

COSIM := selfcal_top segment7_top power_top
rtl: $(COSIM:%=$(BUILD)/cosim/%.vvp)

$(BUILD)/cosim/%.vvp: benches/cosim/%.sv benches/cosim/endpoint_tester.sv rtl/sequencer.sv
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -o $@ rtl/sequencer.sv benches/cosim/endpoint_tester.sv $<

cells: $(CELLS:%=$(BUILD)/cells/%.spice)

# xschem comments out the top .subckt, so it is restored here for use by the SPICE above
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(BUILD)/cells/raw $< >$(BUILD)/cells/raw/$*.log 2>&1
	@! grep -q 'IS MISSING' $(BUILD)/cells/raw/$*.spice || { grep 'IS MISSING' $(BUILD)/cells/raw/$*.spice; exit 1; }
	sed -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    -e '/^\*\*\.subckt /{s/^\*\*//;:a' -e 'n;s/^\*+/+/;ta' -e '}' $(BUILD)/cells/raw/$*.spice >$@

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
