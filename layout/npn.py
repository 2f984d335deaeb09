# npn13G2 from the kit's KLayout PCell (Magic's generator draws NBL the deck refuses).
# Runs under $PYTHON_EXE or klayout -zz -r: the kit's autorun macro is replaced by these paths.
import os, sys
import klayout.db as db
_kl = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_kl, os.path.join(_kl, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: F401,E402  registers SG13_dev (needs cni from the api path)

from dibas.sizing import load_sizes  # noqa: E402
nx = str(int(load_sizes("sizing/input_stage.toml")["nx_p"]))
ly = db.Layout()
ly.technology_name = "sg13g2"
pc = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
assert pc is not None, "SG13_dev npn13G2 not found"
top = ly.create_cell("npn")
top.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
top.flatten(True)
os.makedirs("build/gds/devices", exist_ok=True)
ly.write("build/gds/devices/npn.gds")
