"""npn13G2 from the kit's KLayout PCell, one GDS per side: npn_p (nx_p) and npn_n (nx_n).

Magic's npn generator draws NBL that the kit's deck refuses, so the kit's PCell stands in.
Each side has its own Nx so that a side can be drawn at a quarter of the other's area.
Usage (from the project root): python layout/npn.py SIZING GDS_FOLDER
"""
import os
import sys

import klayout.db as db

from dibas.sizing import load_sizes

# The kit's autorun macro is not run outside the KLayout GUI: put its PCell library on the path.
_kl = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_kl, os.path.join(_kl, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: F401,E402  registers SG13_dev (needs cni from the api path)


def draw(nx, path):
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    pc = ly.create_cell("npn13G2", "SG13_dev", {"Nx": str(nx)})
    if pc is None:
        sys.exit("npn.py: the kit's SG13_dev library has no npn13G2")
    top = ly.create_cell("npn")
    top.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
    top.flatten(True)
    ly.write(path)


def main(sizing, gds):
    s = load_sizes(sizing)
    os.makedirs(os.path.join(gds, "devices"), exist_ok=True)
    for side in ("p", "n"):
        draw(int(s[f"nx_{side}"]), os.path.join(gds, "devices", f"npn_{side}.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[-1].strip())
    main(*sys.argv[1:])
