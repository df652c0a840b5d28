CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(wildcard cells/*.spice)
PYTHON ?= python3

.PHONY: sim test check-cells unit signoff pending

# whole circuit at the typical corner with the drawn core extracted, figures only
sim: layout
	signoff sim signoff/blotrig.toml whole trip quiescent --corner tt --samples 0

test: check-cells unit layout signoff pending ngspice-time

check-cells:
	$(PYTHON) tools/cellcheck.py $(CELLS)

unit:
	$(PYTHON) -m unittest discover -s tests -v

# The configurations run one after the other, each on every core, because the elapsed time of a
# simulation grows when two runs share a core; each log is printed once its run is over.
JOBS ?= $(shell nproc)

signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run -j $(JOBS) $$config > build/signoff_$$name.log 2>&1; code=$$?; \
		echo "== signoff run $$config"; \
		cat build/signoff_$$name.log; \
		[ "$$code" = 0 ] || { echo "signoff run $$config exited with $$code"; status=1; }; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# elapsed ngspice time per bench of the last signoff run, from its folders under build/signoff
.PHONY: ngspice-time
ngspice-time:
	$(PYTHON) tools/ngspice_time.py build/signoff

# crossings of the corners, outside CI, recorded in doc/crossings.md
CROSSINGS_CONFIG := crossings/blotrig_crossings.toml
CROSSINGS_BENCHES := bias_block comparator_block oneshot_block edges trip
CROSSINGS_JOBS ?= 2

# the drawn blocks are simulated from their layout wherever signoff/blotrig.toml gives one
.PHONY: crossings
crossings: layout
	@mkdir -p build
	@corners=$$($(PYTHON) tools/crossings_table.py corners $(CROSSINGS_CONFIG)) || exit 1; \
	revision=$$(git describe --always --dirty); \
	command="signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corners --samples 0 -j $(CROSSINGS_JOBS) --out build/crossings"; \
	echo "== $$command"; \
	{ $$command; echo $$? > build/crossings.status; } 2>&1 | tee build/crossings.log; \
	$(PYTHON) tools/crossings_table.py table $(CROSSINGS_CONFIG) --benches $$(echo $(CROSSINGS_BENCHES) | tr ' ' ',') \
		--run build/crossings --log build/crossings.log --command "$$command" --revision "$$revision" \
		--output doc/crossings.md || exit 1; \
	exit $$(cat build/crossings.status)

# the drawn cells are the instances of the top cell's schematic: layout/core.tcl draws each from its
# floorplan in layout/<cell>.tcl with the kit's generators, then in a second run assembles the top
# cell from their GDS by layout/$(TOP).tcl, and writes build/layout/<cell>.gds and the top cell's
# LEF abstract
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TOP := blotrig
LEAVES := $(shell awk 'tolower($$1) ~ /^x/ {print $$NF}' cells/$(TOP).spice)
TOP_PORTS := $(shell awk 'tolower($$1) == ".subckt" {for (i = 3; i <= NF; i++) print $$i}' cells/$(TOP).spice)
LAYOUT_CELLS := $(LEAVES) $(TOP)
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
TOP_LEF := build/layout/$(TOP).lef

# fails a target that reads the built GDS before make layout has written it
need_layout = for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "$@: $$gds is not built (make layout)"; exit 1; }; done

.PHONY: layout layout-png
layout:
	@rm -f $(LAYOUT_GDS) $(TOP_LEF)
	LAYOUT_CELLS="$(LEAVES)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	LAYOUT_CELLS=$(TOP) magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done
	@grep -qx "MACRO $(TOP)" $(TOP_LEF) 2>/dev/null || { echo "layout: $(TOP_LEF) was not written"; exit 1; }
	@for pin in $(TOP_PORTS); do grep -qx " *PIN $$pin" $(TOP_LEF) || { echo "layout: $(TOP_LEF) has no pin $$pin"; exit 1; }; done

# wire capacitance of the high-impedance nets from a hierarchical extraction of the built cells, in
# which each generated device keeps its own capacitance (layout/wirecap.tcl, tools/wirecap.py)
WIRECAP_COMPARATOR := out1=15 diode1=15 out2=15 diode2=15 latch=15 latchb=15
WIRECAP_ONESHOT := ramp=30 thresh=30 timeramp=30

.PHONY: wirecap
wirecap:
	@for gds in build/layout/comparator.gds build/layout/oneshot.gds; do test -s $$gds || { echo "wirecap: $$gds is not built (make layout)"; exit 1; }; done
	WIRECAP_CELLS="comparator oneshot" magic -dnull -noconsole -rcfile $(MAGICRC) layout/wirecap.tcl < /dev/null > build/wirecap.log 2>&1
	@status=0; \
	echo "comparator"; $(PYTHON) tools/wirecap.py build/wirecap/comparator.spice --cell comparator \
		$(WIRECAP_COMPARATOR:%=--target %) || status=1; \
	echo "oneshot"; $(PYTHON) tools/wirecap.py build/wirecap/oneshot.spice --cell oneshot \
		$(WIRECAP_ONESHOT:%=--target %) || status=1; \
	exit $$status

# the wires between the drawn cells for cells/$(TOP)_wired.spice, the top cell as the benches
# simulate it: each net's capacitance in the top cell's flat extraction less what the cells' own
# extractions give their ports (tools/interconnect.py); WRITE=1 writes the figures into that file
.PHONY: interconnect
interconnect:
	@$(need_layout)
	signoff extract signoff/core.toml $(LEAVES) $(TOP)
	$(PYTHON) tools/interconnect.py cells/$(TOP).spice --cell $(TOP) --wires cells/$(TOP)_wired.spice \
		--wrapper $(TOP)_wired --extracted build/extracted $(if $(WRITE),--write)

# doc/core_layout.png is the top cell, from the built GDS (make layout first) by layout/png.py
layout-png:
	@$(need_layout)
	klayout -zz -r layout/png.py -rd gds=build/layout/$(TOP).gds -rd out=doc/core_layout.png -rd width=1600

# long harvest runs of the real-number model with the Bennet doubler, recorded in doc/harvest.md: first
# with the diodes' junctions from nodes 2 and 3 to ground and the sense pin's leakage at fast_hot, the
# worst of the leakage bench, then the ideal doubler and board as a second record
HARVEST_PARAMS ?= model/params_tt.txt
HARVEST_SECONDS ?= 200
HARVEST_REPORT ?= doc/harvest.md
HARVEST_SOURCES := model/blotrig.sv model/board.sv model/doubler.sv model/tb_harvest.sv
HARVEST_JUNCTION ?= 10e-12
HARVEST_SENSE_LEAK ?= 0.60e-12
HARVEST_SENSE_VOLTS ?= 1.19
HARVEST_PARASITICS := -Ptb_harvest.c_node2=$(HARVEST_JUNCTION) -Ptb_harvest.c_node3=$(HARVEST_JUNCTION) \
	-Ptb_harvest.i_sense_leak=$(HARVEST_SENSE_LEAK) -Ptb_harvest.v_sense_leak=$(HARVEST_SENSE_VOLTS)

# one run: $(1) names its files in build/harvest, $(2) holds its parameter overrides
define harvest_run
	iverilog -g2012 $(2) -o build/harvest/$(1).vvp $(HARVEST_SOURCES)
	@rm -f build/harvest/$(1).csv
	@start=$$(date +%s.%N); \
	vvp -n build/harvest/$(1).vvp +blotrig_params=$(HARVEST_PARAMS) +harvest_seconds=$(HARVEST_SECONDS) \
		+harvest_csv=build/harvest/$(1).csv > build/harvest/$(1).log 2>&1; echo $$? > build/harvest/$(1).status; \
	end=$$(date +%s.%N); \
	awk "BEGIN { print $$end - $$start }" > build/harvest/$(1).wall; \
	cat build/harvest/$(1).log
endef

.PHONY: harvest doubler-test
harvest:
	@mkdir -p build/harvest
	$(call harvest_run,harvest_parasitic,$(HARVEST_PARASITICS))
	$(call harvest_run,harvest_ideal,)
	@status=0; \
	for run in harvest_parasitic harvest_ideal; do \
		code=$$(cat build/harvest/$$run.status); \
		[ "$$code" = 0 ] || { echo "harvest: the $$run simulation exited with $$code"; status=1; }; \
	done; \
	$(PYTHON) tools/harvest_report.py build/harvest/harvest_parasitic.csv build/harvest/harvest_ideal.csv \
		--output $(HARVEST_REPORT) --wall-seconds $$(cat build/harvest/harvest_parasitic.wall) \
		--wall-seconds $$(cat build/harvest/harvest_ideal.wall) \
		|| status=1; \
	exit $$status

doubler-test:
	$(PYTHON) -m unittest -v tests/test_doubler.py tests/test_board.py

# doc/plots/*.png are generated by make plots (tools/plots.py) from a sign-off run's values.csv, the
# model bench's transistor chain at tt and the ideal harvest run's record (make harvest)
PLOTS_VALUES ?= build/signoff/blotrig/spec/values.csv
PLOTS_SHOT ?= build/signoff/blotrig/spec/model/tt/chain.raw
PLOTS_HARVEST ?= build/harvest/harvest_ideal.csv
PLOTS_OUT ?= doc/plots

.PHONY: plots
plots:
	$(PYTHON) tools/plots.py --values $(PLOTS_VALUES) --shot $(PLOTS_SHOT) --harvest $(PLOTS_HARVEST) --out $(PLOTS_OUT)

# doc/results.md is generated by make results (tools/results_page.py) from the folders that a sign-off
# run of every configuration leaves under RUN; RUN_COMMAND and RUN_REVISION name that run on the page
RUN ?= build/signoff
OUT ?= doc/results.md
RUN_COMMAND ?= make signoff
RUN_REVISION ?= $(shell git describe --always --dirty)

.PHONY: results
results:
	$(PYTHON) tools/results_page.py $(RUN) $(basename $(notdir $(CONFIGS))) --command "$(RUN_COMMAND)" \
		--revision "$(RUN_REVISION)" --output $(OUT)
