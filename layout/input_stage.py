"""Assemble input_stage from build/gds/devices/*.gds into build/gds/input_stage.gds.
P side at x < 0; the N side is its mirror about x = 0. Only the BP/BN cross-over is drawn once."""
import os
import sys

from dibas.sizing import load_sizes

# GDS layer numbers (kit's sg13g2.lyp)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
EXTB = (111, 0)


def main():
    import klayout.db as db
    load_sizes("sizing/input_stage.toml")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("input_stage")
    L = {k: ly.layer(*k) for k in (M1, M2, M3, M4, M5, TM1, V1, V2, V3, V4, TV1, EXTB)}

    def load(name):
        src = db.Layout()
        src.read(f"build/gds/devices/{name}.gds")
        for li in src.layer_indexes():  # device labels would name nets inside the extraction
            if src.get_info(li).datatype == 25:
                src.clear_layer(li)
        c = ly.create_cell("dev_" + name)
        c.copy_tree(src.top_cell())
        return c

    npn, nmos, cmim, rppd, ptap = (load(n) for n in ("npn", "nmos", "cmim", "rppd", "ptap"))
    hc = cmim.dbbox().top  # cap half size incl. Metal5 ring
    hr = rppd.dbbox().top  # rppd half length
    shapes = []  # (layer, DBox) drawn for P side, mirrored for N side

    def box(lay, x1, y1, x2, y2, side=True):
        (shapes if side else once).append((lay, db.DBox(x1, y1, x2, y2)))

    once = []

    def via(cut, lo, hi, x, y, side=True):  # 2x2 cuts of 0.19 um, pads 0.8 um
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                box(cut, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095, side)
        box(lo, x - 0.4, y - 0.4, x + 0.4, y + 0.4, side)
        box(hi, x - 0.4, y - 0.4, x + 0.4, y + 0.4, side)

    def stack(x, y, side=True):  # Metal2 up to Metal5
        for cut, lo, hi in ((V2, M2, M3), (V3, M3, M4), (V4, M4, M5)):
            via(cut, lo, hi, x, y, side)

    def v1(x, y, side=True):  # one Via1 with end caps
        box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095, side)
        box(M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15, side)
        box(M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15, side)

    mirror = db.DTrans(2, True, 0.0, 0.0)  # x -> -x
    yr, yn, xc = -3.0, -12.0, -13.0  # resistor and nmos centres, cap centre x
    yc = 9.4 + hc  # cap bottom edge at 9.4
    places = [(npn, db.DTrans(0, True, -12.775, 0.0)),  # flipped: collector faces the nmos
              (nmos, db.DTrans(0, False, -10.0, yn)),
              (cmim, db.DTrans(0, False, xc, yc)),
              (rppd, db.DTrans(0, False, -1.5, yr))]
    for c, t in places:
        top.insert(db.DCellInstArray(c.cell_index(), t))
        top.insert(db.DCellInstArray(c.cell_index(), mirror * t))
    top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(0, False, -0.5, -14.5)))
    # EXTBlock over each rppd (Magic leaves it out): pSD and SalBlock extent
    box(EXTB, -1.5 - 0.45, yr - hr, -1.5 + 0.45, yr + hr)

    # EP: emitter Metal2 up to the cap top plate (TopMetal1 tab, TopVia1, Metal5 island, stack)
    box(M2, -10.3, 0.0, -9.7, 6.82)
    stack(-10.0, 6.82)
    box(M5, -10.82, 6.0, -9.18, 7.64)
    box(TV1, -10.21, 6.61, -9.79, 7.03)
    box(TM1, -10.82, 6.0, -9.18, yc - hc + 1.2)
    # BP: base bar (Metal1, y 1.02..1.26) to the top of R1
    rt = yr + hr - 0.37  # rppd pin centre
    box(M1, -7.0, 1.02, -6.6, rt + 0.145)
    box(M1, -7.0, rt - 0.145, -1.27, rt + 0.145)
    box(M2, -1.68, rt - 0.3, -1.32, rt + 0.185)  # lone rppd Via1 pad falls under M2.d area
    # VB: bottoms of R1 and R2 joined on Metal2
    rb = yr - hr + 0.37
    box(M2, -1.68, rb - 0.185, 0.0, rb + 0.185)
    # CP: nmos source (centre stripe) on Metal2 up to the collector bar
    v1(-10.0, yn)
    v1(-10.0, -1.24)
    box(M2, -10.1, yn, -9.9, -10.5)
    box(M2, -10.2, -10.5, -9.8, -1.24)
    # OP: both drain stripes down on Metal2, joined below
    for x in (-10.51, -9.49):
        box(V1, x - 0.095, yn - 0.095, x + 0.095, yn + 0.095)
        box(M2, x - 0.1, -14.4, x + 0.1, yn + 0.145)
    box(M2, -10.61, -14.4, -9.39, -14.0)
    # VG: top gate bar out to the centre on Metal1
    box(M1, -9.6, yn + 0.64, 0.0, yn + 0.8)
    box(M1, -9.2, yn + 0.64, 0.0, yn + 1.0)
    # Cap bottom plates: Metal5 tab at the inner corner, stack to Metal2
    box(M5, -3.4, 6.5, xc + hc, 9.4 + 0.1)
    stack(-2.9, 7.0)
    # Cross-over (drawn once): C1 bottom -> BN (R2 top) on Metal2, C2 bottom -> BP (R1 top) via Metal1
    box(M2, -3.1, 5.3, -2.7, 7.0, False)
    box(M2, -3.1, 5.3, 1.7, 5.7, False)
    box(M2, 1.32, rt - 0.1, 1.68, 5.7, False)
    box(M2, 2.7, 3.8, 3.1, 7.0, False)
    v1(2.9, 3.8, False)
    box(M1, -1.65, 3.65, 3.05, 3.95, False)
    box(M1, -1.65, rt - 0.1, -1.35, 3.95, False)

    for lay, b in shapes:
        top.shapes(L[lay]).insert(b)
        top.shapes(L[lay]).insert(mirror * b)
    for lay, b in once:
        top.shapes(L[lay]).insert(b)
    # Pin labels on the metals' text datatype 25, in the top cell
    t1, t2 = ly.layer(8, 25), ly.layer(10, 25)
    for name, lay, x, y in (("EP", t2, -10.0, 0.0), ("EN", t2, 10.0, 0.0),
                            ("OP", t2, -10.0, -14.2), ("ON", t2, 10.0, -14.2),
                            ("VB", t2, 0.0, rb), ("VG", t1, 0.0, yn + 0.8),
                            ("VSS", t1, 0.0, -14.0)):
        top.shapes(lay).insert(db.DText(name, db.DTrans(0, False, x, y)))
    os.makedirs("build/gds", exist_ok=True)
    ly.write("build/gds/input_stage.gds")
    print("wrote build/gds/input_stage.gds", top.dbbox())


if __name__ == "__main__":
    sys.exit(main())
