# alder-column

CONFIG := signoff/column.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff readout pending

# what CI runs
test: unit signoff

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
