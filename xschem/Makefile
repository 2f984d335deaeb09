# Netlist schematics into ../cells (run from xschem/ or via make -C xschem)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: netlists
netlists:
	mkdir -p ~/.xschem
	cd .. && xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o cells xschem/input_stage.sch
