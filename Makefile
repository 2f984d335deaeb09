# DIBAS flow for frontend_diff. `make` builds what exists and signs it off.
PYTHON ?= .venv/bin/python
export PDK ?= ihp-sg13g2

JOBS ?= $(shell nproc)

.PHONY: all netlists gds signoff test tables figures
all: signoff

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

# Device tables at all 27 conditions (tables/), one worker a condition.
tables: .venv/stamp
	$(PYTHON) -m dibas characterise --conditions all --jobs $(JOBS)

# The characterisation document's figures, from the committed tables.
figures: .venv/stamp
	$(PYTHON) -m dibas figures --out doc/figures

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: netlists gds
	signoff run signoff/frontend_diff.toml

test: .venv/stamp
	$(PYTHON) -m pytest -q
