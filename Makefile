# alder-column

CONFIG := signoff/column.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff readout pending area crossings

# what CI runs
test: unit area signoff

unit:
	python3 tests/run.py

signoff: pending
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

# whole-column readout at the typical corner
readout:
	signoff sim $(CONFIG) readout --corner tt

# capacitor area of the column's netlists
area:
	python3 scripts/cap_area.py

# each block's shortest bench at the crossing corners, outside CI
crossings:
	python3 crossings/run.py
