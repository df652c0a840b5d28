CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(wildcard cells/*.spice)
PYTHON ?= python3

.PHONY: sim test check-cells unit signoff pending

# whole circuit at the typical corner with the drawn core extracted, figures only
sim: layout
	signoff sim signoff/blotrig.toml whole trip quiescent --corner tt --samples 0

test: check-cells unit layout signoff pending

check-cells:
	$(PYTHON) tools/cellcheck.py $(CELLS)

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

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

# the drawn core: layout/core.tcl draws the comparator and the one-shot from cells/*.spice
# with the kit's generators and writes build/layout/comparator.gds and oneshot.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/comparator.gds build/layout/oneshot.gds

.PHONY: layout layout-png
layout:
	@rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "layout: $$gds was not written"; exit 1; }; done

# doc/core_layout.png is generated from the built GDS (make layout first) by layout/png.py
layout-png:
	@for gds in $(LAYOUT_GDS); do test -s $$gds || { echo "layout-png: $$gds is not built (make layout)"; exit 1; }; done
	klayout -zz -r layout/png.py -rd gds=build/layout/comparator.gds,build/layout/oneshot.gds -rd out=doc/core_layout.png -rd width=1600
