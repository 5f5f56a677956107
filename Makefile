# alder-column

CONFIG := signoff/column.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit layout layout-png signoff readout pending area crossings plots datasheet-table

# what CI runs
test: unit area signoff

unit:
	python3 tests/run.py

signoff: pending layout
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

# drawn CDS amplifier cells, from the Magic script into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/cds_amp.tcl

# picture of the drawn cells for the documents
layout-png: layout
	signoff extract signoff/cds_amp.toml ota cds_array
	$(PYTHON_EXE) scripts/layout_png.py doc/cds_amp_layout.png build/extracted/ota.gds build/extracted/cds_array.gds

# whole-column readout at the typical corner
readout: layout
	signoff sim $(CONFIG) readout --corner tt

# capacitor area of the column's netlists
area:
	python3 scripts/cap_area.py

# each block's shortest bench at the crossing corners, outside CI
crossings: layout
	python3 crossings/run.py

# datasheet plots into doc/plots, from fresh runs at one corner each
plots: layout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/datasheet_plots.py

# datasheet specification table from a signoff run, named by the commit it ran on
RUNS ?= build/signoff
datasheet-table:
	@test -n "$(COMMIT)" || { echo "give COMMIT, the commit of the run in $(RUNS)"; exit 1; }
	python3 scripts/datasheet_table.py --commit $(COMMIT) --runs $(RUNS)

# sub-millivolt rows at the benches' reltol and ten times tighter, outside CI
.PHONY: tolerance
tolerance: layout
	python3 scripts/tolerance.py
