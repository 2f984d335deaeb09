# GDS of the cells that have a layout and of the spiral cells, run from the project root
# through `make gds`. A cell in LAYOUT_CELLS has its devices (Magic's generators and the kit's
# npn13G2 PCell) drawn into GDS/CELL/devices/ from sizing/CELL.toml (or SIZING_CELL), and
# layout/CELL.py assembles GDS/CELL.gds from them. Each spiral cell's GDS comes with its twin
# without the spiral (CELL_core.gds) for Magic's LVS and the extraction in extract/.
# input_stage has no layout now: its old one no longer matches the schematic, so it stays out
# of LAYOUT_CELLS until it is redrawn.
PY ?= .venv/bin/python
LAYOUT_CELLS ?=
SPIRALS ?= sizing/spiral_la.toml sizing/spiral_diff.toml
GDS ?= build/gds
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Magic's rc reads PDK, and the machine may set it to another kit.
override PDK := ihp-sg13g2
export PDK

sizing = $(or $(SIZING_$*),sizing/$*.toml)
devices = $(GDS)/$*/devices

.PHONY: gds spirals FORCE
gds: $(LAYOUT_CELLS:%=gds-%) spirals

# The cell's folder and GDS go first: a step that fails must leave nothing older behind.
gds-%: FORCE
	@echo "devices  $* ($(sizing))"
	@rm -rf $(GDS)/$*/ $(GDS)/$*.gds
	@mkdir -p $(devices)
	@$(PY) -m dibas tcl $(sizing) >$(devices)/sizes.tcl
	@DIBAS_DEVICES=$(devices) magic -dnull -noconsole -rcfile $(MAGICRC) \
		layout/devices.tcl </dev/null >$(GDS)/$*/magic.log 2>&1 \
		|| { tail -n 20 $(GDS)/$*/magic.log; \
		     echo "Magic failed (log: $(GDS)/$*/magic.log)"; exit 1; }
	@$(PY) layout/npn.py $(sizing) $(devices)
	@if [ -f layout/$*.py ]; then $(PY) layout/$*.py $(sizing) $(GDS); fi

spirals:
	@for f in $(SPIRALS); do $(PY) layout/spiral.py $$f $(GDS) || exit 1; done

FORCE:
