# Build input_stage's GDS (Magic devices, the kit's npn13G2 PCell, then the assembly) and each
# spiral cell's GDS with its twin without the spiral (CELL_core.gds, for Magic's LVS and the
# extraction in extract/).
# Run from the project root:
#   make -f layout/Makefile gds
# A second size builds into another folder without touching the committed files:
#   make -f layout/Makefile gds SIZING=tests/cases/input_stage_wide.toml GDS=build/wide/gds
PY ?= .venv/bin/python
SIZING ?= sizing/input_stage.toml
SPIRALS ?= sizing/spiral_la.toml
GDS ?= build/gds
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: gds
gds:
	# A fresh devices folder: a device that fails to draw must not leave an older GDS behind.
	rm -rf $(GDS)/devices
	mkdir -p $(GDS)/devices
	$(PY) -m dibas tcl $(SIZING) > $(GDS)/devices/sizes.tcl
	DIBAS_GDS=$(GDS) magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl </dev/null
	$(PY) layout/npn.py $(SIZING) $(GDS)
	$(PY) layout/input_stage.py $(SIZING) $(GDS)
	for f in $(SPIRALS); do $(PY) layout/spiral.py $$f $(GDS) || exit 1; done
