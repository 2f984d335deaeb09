# npn13G2 from the kit's KLayout PCell (Magic's generator draws NBL the deck refuses).
import os, sys, klayout.db as db
sys.path.insert(0, os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"))
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
nx = sys.argv[1] if len(sys.argv) > 1 else "4"
ly = db.Layout(); ly.technology_name = "sg13g2"
pc = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
top = ly.create_cell("npn"); top.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
top.flatten(True)
ly.write("build/gds/devices/npn.gds")
