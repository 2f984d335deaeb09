# Build input_stage's GDS: Magic devices, the kit's npn13G2 PCell, then the assembly. Run from the project root:
#   make -f layout/Makefile gds
PY ?= $(PYTHON_EXE)
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: gds
gds:
	mkdir -p build/gds/devices
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl </dev/null
	$(PY) layout/npn.py
	$(PY) layout/input_stage.py
