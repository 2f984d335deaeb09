"""Assemble input_stage from GDS/devices/*.gds into GDS/input_stage.gds.

Schematic (cells/input_stage.spice): Q1 CP BP EP and Q2 CN BN EN (npn13G2, substrate VSS),
C1 EP BN and C2 EN BP (cap_cmim, top plate first), R1 VB BP and R2 VB BN (rppd),
M1 OP VG CP and M2 ON VG CN (sg13_lv_nmos, body VSS).

Everything is placed from the devices' boxes and pins (layout/place.py). The P side is drawn
at x < 0 and mirrored to x > 0, each side from its own devices (the npn's Nx may differ):
  caps       C1 | C2           top plates (TopMetal1) down to the emitters
  band       emitter stacks, and C1/C2's bottom plates to the opposite bases, crossing once
  npn row    Q1 R1 | R2 Q2     collector bar down, base bar level with the resistor's top pin
  nmos row   M1  ptap  M2      VG joins the gates across the centre; the ptap ties VSS
Usage (from the project root): python layout/input_stage.py SIZING GDS_FOLDER
"""
import os
import sys

import klayout.db as db

from dibas.sizing import load_sizes
from place import (M1, M2, M3, M4, M5, MAGIC_LABELS, MIRROR_X, NPN_LABELS, NPN_TERMINALS, TM1,
                   Device, Drawing, PlaceError, Placed, mos_stripes, rule, stack_pad)

EXTB = (111, 0)                  # EXTBlock: Magic's rppd lacks it and the kit's deck needs it
RPPD_BODY = [(14, 0), (28, 0)]   # pSD and SalBlock: the resistor extent that EXTBlock covers
FLIP_Y = db.DTrans(db.DTrans.M0)  # npn upside down: its collector bar faces the nmos row

# Different nets and device boxes stay the kit's wide-metal space apart (Mn.f, 0.6 um, the
# same as MIM.b), so no wire drawn here needs a width-dependent spacing of its own.
SPACE = rule("Mn_f")
WIRE = 2 * rule("Mn_a")          # signal straps: twice the minimum Metal2 width


def point(x, y):
    return db.DBox(x, y, x, y)


def clamp(v, lo, hi):
    if lo > hi:
        raise PlaceError(f"input_stage: no room: {lo:g} > {hi:g}")
    return min(max(v, lo), hi)


def half(q, r, m, cap, y_e, names):
    """One side in the P frame (x < 0), from that side's npn q: R1 r, the nmos m on its row,
    the cap, the emitter stack's height y_e and the side's port names. Returns the wires,
    the placed devices and the emitter stack's pad."""
    d = Drawing()
    m = m.moved(q.pin("C").center().x - m.box.center().x, 0.0)  # under the collector bar
    # Sources up to a bar over the nmos and on to the collector bar (CP); drains down to a
    # bar under it (OP). Several stripes of one terminal at ng > 1 all join their bar.
    pads = {"D": [], "S": []}
    y_s, y_d = m.box.top + SPACE, m.box.bottom - SPACE
    for t, stripe in mos_stripes(m):
        p = d.via_stack(M1, M2, stripe, area=False)  # each pad runs on into its strap
        pads[t].append(p)
        if t == "S":
            d.box(M2, db.DBox(p.left, p.bottom, p.right, y_s + WIRE))
        else:
            d.box(M2, db.DBox(p.left, y_d - WIRE, p.right, p.top))
    s_bar = d.box(M2, db.DBox(min(p.left for p in pads["S"]), y_s,
                              max(p.right for p in pads["S"]), y_s + WIRE))
    o_bar = d.box(M2, db.DBox(min(p.left for p in pads["D"]), y_d - WIRE,
                              max(p.right for p in pads["D"]), y_d))
    d.label(M2, names["O"], o_bar.center().x, o_bar.center().y)
    # The via's pad (a WIRE square) hangs from the bar's top edge, which faces the emitter's
    # Metal2 (FLIP_Y), away from it: at Nx = 1 the collector bar is thinner than a via pad.
    c, x = q.pin("C"), s_bar.center().x
    via = d.via_stack(M1, M2, db.DBox(x - WIRE / 2, c.top - WIRE, x + WIRE / 2, c.top))
    d.box(M2, db.DBox(x - WIRE / 2, s_bar.bottom, x + WIRE / 2, via.top))
    # VG: the gate bar on to the centre line (the other side's meets it there).
    g = max(m.pins("G"), key=lambda b: b.top)
    d.box(M1, db.DBox(g.right, g.bottom, 0.0, g.top))
    # BP: base bar to R1's top pin; VB: R1's bottom pin to the centre line.
    d.strap(M1, q.pin("B"), r.pin("R1"))
    rb = r.pin("R2")
    d.box(M2, db.DBox(rb.left, rb.center().y - WIRE / 2, 0.0, rb.center().y + WIRE / 2))
    extb = db.DBox()
    for layer in RPPD_BODY:
        extb += r.layer_box(layer)
    d.box(EXTB, extb)
    # EP: the emitter up to a stack under C1, the stack's TopMetal1 into C1's top plate.
    e, plate = q.pin("E"), cap.pin("C1")
    w_e = stack_pad(M2, TM1, point(0, 0)).width()
    x_s = clamp(e.center().x, plate.left + w_e / 2, plate.right - w_e / 2)
    x_e = clamp(x_s, e.left + WIRE / 2, e.right - WIRE / 2)
    pad = d.via_stack(M2, TM1, point(x_s, y_e))
    d.path(M2, [db.DPoint(x_e, e.center().y), db.DPoint(x_e, y_e), db.DPoint(x_s, y_e)], WIRE)
    d.box(TM1, db.DBox(pad.left, pad.bottom, pad.right, plate.center().y))  # runs into the plate
    d.label(M2, names["E"], x_e, e.center().y)
    return d, [q, r, m, cap], pad


def main(sizing, gds):
    sizes = load_sizes(sizing)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("input_stage")

    def dev(name, labels=MAGIC_LABELS, terminals=None):
        return Device(ly, os.path.join(gds, "devices", name + ".gds"), labels, "dev_" + name,
                      terminals)

    npn = {s: dev(f"npn_{s.lower()}", NPN_LABELS, NPN_TERMINALS) for s in "PN"}
    nmos, cmim, rppd, ptap = dev("nmos"), dev("cmim"), dev("rppd"), dev("ptap")
    # A device GDS left from another size would still place: check it against the sizes.
    stripes = len(mos_stripes(Placed(nmos)))
    if stripes != sizes["nmos_ng"] + 1:
        raise PlaceError(f"input_stage: nmos.gds has {stripes} stripes, {sizing} asks "
                         f"ng = {sizes['nmos_ng']:g}")

    # R1 near the centre line, its top pin (BP) at y = 0, and far enough out that the
    # cross-coupling wire coming down to it passes the other cap's Metal5 tab (at the cap's
    # inner corner, SPACE / 2 off the centre) a space away, so the two wires cross only once.
    # Each npn a space outside R1, its base bar level with R1's top pin.
    w_t = stack_pad(M3, M5, point(0, 0)).width()
    r = Placed(rppd)
    pin = r.pin("R1").center()
    x_r = max(SPACE / 2 + r.box.right - pin.x, SPACE / 2 + w_t + SPACE + WIRE / 2)
    r = r.moved(-x_r - pin.x, -pin.y)
    q = {}
    for side in "PN":
        p = Placed(npn[side], FLIP_Y)
        q[side] = p.moved(r.box.left - SPACE - p.box.right, -p.pin("B").center().y)
    low = min([r.box.bottom] + [p.box.bottom for p in q.values()])
    high = max([r.box.top] + [p.box.top for p in q.values()])

    # The band over the npn row: emitter stacks (up to TopMetal1) and two cross-coupling
    # levels, B (Metal4) under A (Metal3); the caps sit a space above all of them.
    w_e = stack_pad(M2, TM1, point(0, 0)).height()
    w_x = max(WIRE, stack_pad(M3, M5, point(0, 0)).height())
    y0 = high + SPACE
    y_e = y0 + w_e / 2
    y_b = y0 + w_x / 2
    y_a = y_b + w_x + SPACE
    cap = Placed(cmim)
    cap = cap.moved(-SPACE / 2 - cap.box.right,
                    max(y_e + w_e / 2, y_a + w_x / 2) + SPACE - cap.box.bottom)

    # The nmos row under the npn row, with room for the source bar between them.
    m = Placed(nmos)
    m = m.moved(0.0, low - 2 * SPACE - WIRE - m.box.top)

    names = {"P": {"E": "EP", "O": "OP"}, "N": {"E": "EN", "O": "ON"}}
    e_pads = []
    for side in "PN":
        d, placed, pad = half(q[side], r, m, cap, y_e, names[side])
        if side == "N":
            d, placed, pad = d.mirrored(), [p.mirrored() for p in placed], \
                pad.transformed(MIRROR_X)
        d.write(ly, top)
        for p in placed:
            p.insert(top)
        e_pads.append(pad)

    # Cross-coupling, drawn once: C1's bottom plate (left) to BN at R2's top pin on Metal3,
    # C2's (right) to BP at R1's top pin on Metal4. Each plate drops a Metal5 tab at its
    # inner corner; the tabs sit at the inner corners and the resistors outside them, so the
    # two wires cross once, where C2's tab passes over C1's Metal3 run.
    x = Drawing()
    caps, res = (cap, cap.mirrored()), (r, r.mirrored())
    for plate, res_to, y, metal in ((caps[0].pin("C2"), res[1], y_a, M3),
                                    (caps[1].pin("C2"), res[0], y_b, M4)):
        x_t = plate.right - w_t / 2 if plate.center().x < 0 else plate.left + w_t / 2
        x.box(M5, db.DBox(x_t - w_t / 2, y, x_t + w_t / 2, plate.center().y))  # from the plate
        x.via_stack(metal, M5, point(x_t, y))
        pin = res_to.pin("R1")
        region = pin
        for b in res_to.boxes(M2):  # the rppd's own Metal2 pad joins the stack's pad
            if b.overlaps(pin):
                region = region + b
        x.path(metal, [db.DPoint(x_t, y), db.DPoint(pin.center().x, y), pin.center()], WIRE)
        x.via_stack(M2, metal, region)
        for pad in e_pads:  # the tab's Metal5 stays clear of the emitter stacks' Metal5
            if abs(pad.center().x - x_t) < (pad.width() + w_t) / 2 + SPACE:
                raise PlaceError("input_stage: a cross-coupling tab runs into an emitter stack")

    # The substrate tie under the VG strap, and the ports that sit on the centre line.
    g = max(m.pins("G"), key=lambda b: b.top)
    t = Placed(ptap)
    t = t.moved(-t.box.center().x, g.bottom - SPACE - t.box.top).insert(top)
    x.label(M1, "VSS", t.box.center().x, t.box.center().y)
    x.label(M1, "VG", 0.0, g.center().y)
    x.label(M2, "VB", 0.0, r.pin("R2").center().y)
    x.write(ly, top)

    out = os.path.join(gds, "input_stage.gds")
    ly.write(out)
    box = top.dbbox()
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um = {box.area():.1f} um^2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[-1].strip())
    main(*sys.argv[1:])
