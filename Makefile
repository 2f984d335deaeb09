# DIBAS flow for frontend_diff. `make` builds what exists and signs it off.
PYTHON ?= .venv/bin/python

# The machine may set PDK to another kit, and xschem and Magic read it: the kit is forced.
override PDK := ihp-sg13g2
export PDK

# Cells netlisted from sizing/CELL.toml and xschem/CELL.sch. Those with a layout are listed in
# layout/Makefile's LAYOUT_CELLS (none now). A second size builds elsewhere without touching the
# committed files, e.g.
#   make netlists SIZING_input_stage=tests/cases/input_copy_seed.toml \
#       SCH=build/wide/xschem CELLS=build/wide/cells
CELL_NAMES = input_stage
export CELL_NAMES

# PYTHON=... runs that interpreter as it is, without making the venv.
VENV := $(if $(filter .venv/bin/python,$(PYTHON)),.venv/stamp)

JOBS ?= $(shell nproc)

.PHONY: all inductors sizes netlists gds extracted signoff test tables figures layout-figures \
	coil-table coil-fit crossings
# DIBAS chooses the spirals and sizes the input stage first (their sizes feed the schematic and
# the layout), then the flow signs off.
all: inductors sizes signoff

# The front-end's spirals, the inductor2 subcircuit and the table in doc/inductors.md, rerun
# when the coil code or the fit changes: it solves its finalists, about a minute.
inductors: models/inductors.spice

models/inductors.spice: $(wildcard dibas/coils/*.py) tables/coils/fit.csv tables/coils/fit_tapped.csv \
		tables/coils/fit_caps.csv $(VENV)
	$(PYTHON) -m dibas inductors

# The input stage's sizes from the device tables and the coil model (about two minutes), rerun
# when the sizing code, the coil model or a table changes.
sizes: sizing/input_stage.toml

sizing/input_stage.toml: $(wildcard dibas/stage/*.py) models/inductors.spice \
		$(wildcard tables/hbt/*.csv tables/nmos/*.csv tables/pmos/*.csv tables/passives/*.csv)
	$(PYTHON) -m dibas size --stage input

# The filament solves that the coil model is fitted to, and the fit: not part of `make`, like
# `make tables`.
coil-table: $(VENV)
	$(PYTHON) -m dibas coil-table --jobs $(JOBS)
	$(PYTHON) -m dibas coil-table --tapped --jobs $(JOBS)

coil-fit: $(VENV)
	$(PYTHON) -m dibas coil-fit
	$(PYTHON) -m dibas coil-fit --tapped
	$(PYTHON) -m dibas coil-fit --caps

# The venv takes klayout from the kit's Python ($PYTHON_EXE) through its system packages.
# The stamp is a file of its own: touching .venv/bin/python would touch the link's target.
.venv/stamp: pyproject.toml
	$${PYTHON_EXE:?PYTHON_EXE must name the Python that has klayout} -m venv --system-site-packages .venv
	.venv/bin/python -m pip install -q -e ".[test]"
	touch $@

netlists: $(VENV)
	@$(MAKE) --no-print-directory -f xschem/Makefile netlists PY=$(PYTHON)

gds: $(VENV)
	@$(MAKE) --no-print-directory -f layout/Makefile gds PY=$(PYTHON)

# The netlists that cells with spirals sign off on (their `extracted`, DR9): Magic's extraction
# of the twin without the spiral, wrapped with the spiral and its leads from the inductor model.
# The cells are those of layout/Makefile's SPIRALS. A failed step must leave no older netlist
# for signoff to judge.
SPIRAL_CELLS = spiral_la spiral_diff

extracted: gds
	@rm -f $(foreach c,$(SPIRAL_CELLS),build/extracted/$(c)_core.spice build/extracted/$(c).spice)
	@mkdir -p build/log
	@for c in $(SPIRAL_CELLS); do \
		echo "extract  $${c}_core (log: build/log/$${c}_core.extract.log)"; \
		signoff extract signoff/frontend_diff.toml $${c}_core \
			>build/log/$${c}_core.extract.log 2>&1 \
			|| { tail -n 20 build/log/$${c}_core.extract.log; exit 1; }; \
		$(PYTHON) extract/spiral.py sizing/$$c.toml build/gds/$$c.gds \
			build/extracted/$${c}_core.spice build/extracted/$$c.spice || exit 1; \
	done

# Device tables at all 27 conditions (tables/), one worker a condition.
tables: $(VENV)
	$(PYTHON) -m dibas characterise --conditions all --jobs $(JOBS)

# The characterisation document's figures, from the committed tables.
figures: $(VENV)
	$(PYTHON) -m dibas figures --out doc/figures

# Pictures of the built layouts for doc/, since the GDS is not committed.
layout-figures: gds
	rm -f doc/figures/layout_spiral_la.png doc/figures/layout_spiral_diff.png
	$(PYTHON) layout/figures.py build/gds/spiral_la.gds doc/figures/layout_spiral_la.png \
		build/gds/spiral_diff.gds doc/figures/layout_spiral_diff.png

# The input stage's shortest benches at the process, temperature and supply crossings that the
# five corners do not hold, into doc/crossings.md: not part of `make` or CI.
crossings: inductors netlists
	rm -f doc/crossings.md
	$(PYTHON) -m dibas crossings

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: netlists gds extracted
	signoff run signoff/frontend_diff.toml

test: $(VENV)
	$(PYTHON) -m pytest -q
