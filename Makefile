CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(wildcard cells/*.spice)
PYTHON ?= python3

.PHONY: sim test check-cells unit signoff pending

# whole circuit at the typical corner, figures only
sim:
	@for bench in whole trip quiescent; do \
		signoff sim signoff/blotrig.toml $$bench --corner tt || exit 1; \
	done

test: check-cells unit signoff pending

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
