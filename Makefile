# DIBAS flow for frontend_diff. `make` builds what exists and signs it off.
PYTHON ?= .venv/bin/python
export PDK ?= ihp-sg13g2

JOBS ?= $(shell nproc)

.PHONY: all inductors netlists gds extracted signoff test tables figures
# DIBAS chooses the spirals first (their sizes feed the layout), then the flow signs off.
all: inductors signoff

# The front-end's spirals, the inductor2 subcircuit and the table in doc/inductors.md.
inductors: .venv/stamp
	$(PYTHON) -m dibas inductors

# The venv takes klayout from the kit's Python ($PYTHON_EXE) through its system packages.
# The stamp is a file of its own: touching .venv/bin/python would touch the link's target.
.venv/stamp: pyproject.toml
	$${PYTHON_EXE:?PYTHON_EXE must name the Python that has klayout} -m venv --system-site-packages .venv
	.venv/bin/python -m pip install -q -e ".[test]"
	touch $@

netlists: .venv/stamp
	$(MAKE) -f xschem/Makefile netlists PY=$(PYTHON)

gds: .venv/stamp
	$(MAKE) -f layout/Makefile gds PY=$(PYTHON)

# The netlists that cells with spirals sign off on (their `extracted`, DR9): Magic's extraction
# of the twin without the spiral, wrapped with the spiral and its leads from the inductor model.
extracted: gds
	# A failed step must leave no older netlist for signoff to judge.
	rm -f build/extracted/spiral_la_core.spice build/extracted/spiral_la.spice
	signoff extract signoff/frontend_diff.toml spiral_la_core
	$(PYTHON) extract/spiral_la.py sizing/spiral_la.toml build/gds/spiral_la.gds \
		build/extracted/spiral_la_core.spice build/extracted/spiral_la.spice

# Device tables at all 27 conditions (tables/), one worker a condition.
tables: .venv/stamp
	$(PYTHON) -m dibas characterise --conditions all --jobs $(JOBS)

# The characterisation document's figures, from the committed tables.
figures: .venv/stamp
	$(PYTHON) -m dibas figures --out doc/figures

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: netlists gds extracted
	signoff run signoff/frontend_diff.toml

test: .venv/stamp
	$(PYTHON) -m pytest -q
