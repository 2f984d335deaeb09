# DIBAS flow for frontend_diff. `make` builds what exists and signs it off.
PYTHON ?= .venv/bin/python
export PDK ?= ihp-sg13g2

.PHONY: all netlists gds signoff test
all: signoff

netlists:
	$(MAKE) -C xschem netlists

gds:
	$(MAKE) -f layout/Makefile gds PY=$(PYTHON)

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: netlists gds
	signoff run signoff/frontend_diff.toml

test:
	$(PYTHON) -m pytest -q
