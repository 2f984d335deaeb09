"""npn13G2 from the kit's KLayout PCell, one GDS per side: npn_p (nx_p) and npn_n (nx_n).

Magic's npn generator draws NBL that the kit's deck refuses, so the kit's PCell stands in.
Each side has its own Nx so that a side can be drawn at a quarter of the other's area.
Usage (from the project root): python layout/npn.py SIZING DEVICES_FOLDER
"""
import os
import sys

import klayout.db as db

from dibas.sizing import load_sizes

# The kit's autorun macro is not run outside the KLayout GUI: put its PCell library on the path.
_KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [_KLAYOUT, os.path.join(_KLAYOUT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: F401,E402  registers SG13_dev (needs cni from the api path)


def draw(nx, path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": str(nx)})
    if pcell is None:
        sys.exit("npn.py: the kit's SG13_dev library has no npn13G2")
    top = layout.create_cell("npn")
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(path)


def main(sizing, devices):
    sizes = load_sizes(sizing)
    os.makedirs(devices, exist_ok=True)
    for side in ("p", "n"):
        path = os.path.join(devices, f"npn_{side}.gds")
        if os.path.exists(path):
            os.remove(path)
        draw(int(sizes[f"nx_{side}"]), path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[-1].strip())
    main(*sys.argv[1:])
