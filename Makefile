# hawsegsar build: netlists from the xschem schematics and the sequencer for d_cosim
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := sampler residue_amp fine_dac comparator
BUILD := build

.PHONY: all cells rtl model layout core-picture test signoff clean selfcal crossings near-nyquist model-plots flow long-sweep linearity-draws model-agreement
all: cells rtl model layout

cells: $(CELLS:%=$(BUILD)/cells/%.spice) $(BUILD)/cells/core.spice

# the core's netlist carries its two leaf cells, so signoff and LVS find them beside it
$(BUILD)/cells/core.spice: spice/core.spice $(BUILD)/cells/residue_amp.spice $(BUILD)/cells/comparator.spice
	cat $^ >$@

# xschem comments out the top .subckt, so it is restored here for use by the SPICE above
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(BUILD)/cells/raw $< >$(BUILD)/cells/raw/$*.log 2>&1
	@! grep -q 'IS MISSING' $(BUILD)/cells/raw/$*.spice || { grep 'IS MISSING' $(BUILD)/cells/raw/$*.spice; exit 1; }
	sed -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    -e '/^\*\*\.subckt /{s/^\*\*//;:a' -e 'n;s/^\*+/+/;ta' -e '}' $(BUILD)/cells/raw/$*.spice >$@

# The real-number model's bench, compiled once by Verilator for every model run (about sixty times faster than
# Icarus on the same sources, with the same codes); --no-sched-zero-delay since the bench has no zero delay
MODEL_SOURCES := rtl/sequencer.sv model/analog_model.sv benches/model/model_bench.sv
model: $(BUILD)/model/model_bench

$(BUILD)/model/model_bench: $(MODEL_SOURCES)
	@mkdir -p $(BUILD)/model
	verilator --binary --timing --no-sched-zero-delay --top-module model_bench -Mdir $(BUILD)/model/obj \
	    -o ../model_bench $(MODEL_SOURCES) >$(BUILD)/model/verilator.log 2>&1 || { cat $(BUILD)/model/verilator.log; exit 1; }

# the core's layout: Magic places the kit's generators, then EXTBlock goes over the rppd bodies that Magic leaves bare
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: scripts/core_layout.tcl scripts/core_extblock.py
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/core_layout.tcl </dev/null >core_layout.log 2>&1
	@test -s $@ || { grep -i error $(BUILD)/layout/core_layout.log; exit 1; }
	python3 scripts/core_extblock.py $@

# the picture of the layout in the documents, committed with its script
core-picture: $(BUILD)/layout/core.gds
	python3 scripts/core_picture.py $< doc/figures/core_layout.png

# one wrapper, built once for each whole-converter bench with its tester's parameters
COSIM_SOURCES := rtl/sequencer.sv benches/cosim/endpoint_tester.sv benches/cosim/converter_top.sv
rtl: $(BUILD)/cosim/selfcal_top.vvp $(BUILD)/cosim/segment7_top.vvp $(BUILD)/cosim/power_top.vvp \
     $(BUILD)/cosim/near_nyquist_top.vvp

$(BUILD)/cosim/selfcal_top.vvp: $(COSIM_SOURCES)
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -o $@ $(COSIM_SOURCES)

$(BUILD)/cosim/segment7_top.vvp: $(COSIM_SOURCES) Makefile
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Pconverter_top.CALIBRATE=0 -Pconverter_top.CONVERSIONS=20 -Pconverter_top.CODES='"codes.hex"' -o $@ $(COSIM_SOURCES)

$(BUILD)/cosim/power_top.vvp: $(COSIM_SOURCES)
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Pconverter_top.CALIBRATE=0 -Pconverter_top.CONVERSIONS=8 -o $@ $(COSIM_SOURCES)

$(BUILD)/cosim/near_nyquist_top.vvp: $(COSIM_SOURCES) Makefile
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Pconverter_top.CALIBRATE=0 -Pconverter_top.CONVERSIONS=17 -Pconverter_top.CODES='"codes.hex"' -o $@ $(COSIM_SOURCES)

# The project's tests, then signoff on every configuration, all at once so that the short ones run beside the
# long one; each log is printed whole when its run ends, and any failure fails the target.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	python3 -m pytest -p no:cacheprovider -q tests
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p $(BUILD)/logs; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config >$(BUILD)/logs/$$name.log 2>&1; status=$$?; \
	      echo "== signoff run $$config"; cat $(BUILD)/logs/$$name.log; exit $$status ) & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; exit $$failed

# the main job: calibration and the four segment-7 conversions at the typical corner
selfcal: all
	signoff sim signoff/hawsegsar.toml selfcal --corner tt

# Crossings of the ranges, outside CI: every block's shortest bench at four corners, selfcal at two
CROSSING_BENCHES := sampler_ron sampler_track amp_curve amp_step fine_dac_steps fine_dac_order comparator_decide
crossings: all
	@mkdir -p $(BUILD)/crossings
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner ss_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs \
	    -j 4 --out $(BUILD)/crossings/blocks | tee $(BUILD)/crossings/blocks.log
	signoff sim benches/crossings.toml selfcal --corner ff_hot_low,ss_cold_bcs \
	    -j 2 --out $(BUILD)/crossings/selfcal | tee $(BUILD)/crossings/selfcal.log

# Outside CI: a near-Nyquist tone on transistors against the model, and the datasheet's model plots
near-nyquist: all
	signoff sim benches/near_nyquist.toml near_nyquist --corner tt --out $(BUILD)/near_nyquist | tee $(BUILD)/near_nyquist.log

model-plots: all
	python3 scripts/plot_model.py

# Outside CI: model_linearity over LINEARITY_DRAWS capacitor draws at tt and ff_hot, directed cases included, and
# the distributions of INL and DNL with their histograms (doc/figures/linearity_draws.png); a sample whose run failed
# leaves no figures, and the summary then fails
LINEARITY_DRAWS ?= 100
linearity-draws: all
	-signoff sim signoff/hawsegsar.toml model_linearity --corner tt,ff_hot --samples $(LINEARITY_DRAWS) \
	    --out $(BUILD)/linearity_draws >$(BUILD)/linearity_draws.log 2>&1
	python3 scripts/linearity_draws.py $(BUILD)/linearity_draws --plot doc/figures/linearity_draws.png >$(BUILD)/linearity_draws.txt
	cat $(BUILD)/linearity_draws.txt

# The long sweep, outside CI: full calibration, then every segment of coarse codes 2, 8 and 13 (about an hour)
SWEEP_SOURCES := rtl/sequencer.sv benches/cosim/sweep_tester.sv benches/cosim/sweep_top.sv

$(BUILD)/cosim/sweep_top.vvp: $(SWEEP_SOURCES)
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -o $@ $(SWEEP_SOURCES)

benches/long_sweep.sp: benches/long_sweep.py
	python3 benches/long_sweep.py --deck $@

long-sweep: all $(BUILD)/cosim/sweep_top.vvp benches/long_sweep.sp
	signoff sim benches/long_sweep.toml long_sweep --corner tt --out $(BUILD)/long_sweep

# Transistors against the model, outside CI: full calibration, then 16 DC inputs over every coarse code and
# segment at tt and ss_cold, which the model converts too after its own calibration (about an hour a corner)
$(BUILD)/cosim/model_agreement_top.vvp: $(SWEEP_SOURCES) Makefile
	@mkdir -p $(BUILD)/cosim
	iverilog -g2012 -Psweep_top.CONVERSIONS=16 -o $@ $(SWEEP_SOURCES)

model-agreement: all $(BUILD)/cosim/model_agreement_top.vvp
	signoff sim benches/model_agreement.toml model_agreement --corner tt,ss_cold --out $(BUILD)/model_agreement

# the sequencer through the stock OpenROAD flow, timed at the slow and fast corners (also a bench of CI)
flow:
	python3 benches/flow.py

clean:
	rm -rf $(BUILD)
