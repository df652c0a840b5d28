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
