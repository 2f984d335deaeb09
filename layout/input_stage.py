"""Assemble GDS/input_stage.gds from its devices' own GDS files.

We place every device from its own box and pins (layout/place.py) and draw the P side at x < 0,
then mirror it to x > 0, each side from its own npn. From the bottom up: the cascode nmos row,
the npn row (flipped, collector bar down) with the base resistors beside the centre line, a
band with the emitter stacks and the cross-coupling, and the two caps on top. Every RF path
runs 2.5 um wide and changes level through via arrays.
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
# same as MIM.b), so only the collector pad, which must sit near the emitter, needs a
# width-dependent spacing of its own.
SPACE = rule("Mn_f")
WIRE = 2 * rule("Mn_a")          # bias and gate straps: twice the minimum Metal2 width

# RF wires are 2.5 um wide. That is the narrowest half micron at which TopVia1, with its
# 0.42 um TopMetal1 enclosure, takes 2 x 2 cuts, and Via1 to Via4 then take 5 x 5, so a
# level change costs well under an ohm (one Via1 to Via4 cut is about 9 ohm).
RF = 2.5


def point_box(x, y, width, height):
    return db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def clamp(value, low, high):
    if low > high:
        raise PlaceError(f"input_stage: no room: {low:g} > {high:g}")
    return min(max(value, low), high)


def collector_pad(npn):
    """The RF square under the collector bar, kept clear of the emitter's Metal2.

    The pad lies a wide-metal space (Mn.e) below the emitter's Metal2, because the bar's
    own edge sits 0.235 um from it and a pad longer than 1 um there would break Mn.e."""
    bar, emitter = npn.pin("C"), npn.pin("E")
    top = min(bar.top, emitter.bottom - rule("Mn_e"))
    x = bar.center().x
    return db.DBox(x - RF / 2, top - RF, x + RF / 2, top)


def base_strip(npn, landing_x):
    """Metal1 over the base bar, RF high, out to the cross-coupling's landing."""
    bar = npn.pin("B")
    return db.DBox(bar.left, bar.bottom, landing_x + RF / 2, bar.bottom + RF)


def half(npn, resistor, nmos, cap, emitter_level, landing_x, names):
    """One side in the P frame (x < 0). Returns the drawing, the placed devices, the emitter
    stack's pad and the base strip."""
    drawing = Drawing()
    nmos = nmos.moved(npn.pin("C").center().x - nmos.box.center().x, 0.0)

    # collector down to the source bar
    pad = collector_pad(npn)
    column_x = pad.center().x
    drawing.box(M1, pad)
    source_y, drain_y = nmos.box.top + SPACE, nmos.box.bottom - SPACE
    down = drawing.box(M2, db.DBox(pad.left, source_y, pad.right, pad.top))
    drawing.via_array(M1, M2, pad, down)

    # source and drain bars; every stripe of a terminal joins its bar
    pads = {"D": [], "S": []}
    for terminal, stripe in mos_stripes(nmos):
        stripe_pad = drawing.via_stack(M1, M2, stripe, area=False)  # runs on into its bar
        pads[terminal].append(stripe_pad)
        if terminal == "S":
            drawing.box(M2, db.DBox(stripe_pad.left, stripe_pad.bottom, stripe_pad.right,
                                    source_y + RF))
        else:
            drawing.box(M2, db.DBox(stripe_pad.left, drain_y - RF, stripe_pad.right,
                                    stripe_pad.top))
    drawing.box(M2, db.DBox(min([p.left for p in pads["S"]] + [column_x - RF / 2]), source_y,
                            max([p.right for p in pads["S"]] + [column_x + RF / 2]),
                            source_y + RF))
    drain_bar = drawing.box(M2, db.DBox(min([p.left for p in pads["D"]] + [column_x - RF / 2]),
                                        drain_y - RF,
                                        max([p.right for p in pads["D"]] + [column_x + RF / 2]),
                                        drain_y))
    drawing.label(M2, names["O"], drain_bar.center().x, drain_bar.center().y)

    # VG across the centre line
    gate = max(nmos.pins("G"), key=lambda b: b.top)
    drawing.box(M1, db.DBox(gate.right, gate.bottom, 0.0, gate.top))

    # base strip over R's top pin; VB from R's bottom pin to the centre line
    strip = drawing.box(M1, base_strip(npn, landing_x))
    top_pin = resistor.pin("R1")
    for own in resistor.boxes(M2):  # the rppd's own Metal2 head is under the min area
        if own.overlaps(top_pin):
            drawing.box(M2, stack_pad(M1, M2, own))
    bottom_pin = resistor.pin("R2")
    drawing.box(M2, db.DBox(bottom_pin.left, bottom_pin.center().y - WIRE / 2,
                            0.0, bottom_pin.center().y + WIRE / 2))
    extblock = db.DBox()
    for layer in RPPD_BODY:
        extblock += resistor.layer_box(layer)
    drawing.box(EXTB, extblock)

    # emitter riser, its stack under C1 and TopMetal1 into C1's top plate
    emitter, plate = npn.pin("E"), cap.pin("C1")
    clear = min(resistor.box.left, landing_x - RF / 2) - SPACE - RF / 2
    riser_x = min(emitter.center().x, clear)
    if riser_x + RF / 2 <= emitter.left:
        raise PlaceError("input_stage: the emitter riser misses the emitter")
    stack_x = clamp(riser_x, plate.left + RF / 2, plate.right - RF / 2)
    riser = drawing.box(M2, db.DBox(riser_x - RF / 2, emitter.bottom,
                                    riser_x + RF / 2, emitter_level + RF / 2))
    if stack_x != riser_x:
        riser = drawing.path(M2, [db.DPoint(riser_x, emitter_level),
                                  db.DPoint(stack_x, emitter_level)], RF)[0]
    run = drawing.box(TM1, db.DBox(stack_x - RF / 2, emitter_level - RF / 2,
                                   stack_x + RF / 2, plate.center().y))
    stack = drawing.via_array(M2, TM1, riser, run)
    drawing.label(M2, names["E"], riser_x, emitter.center().y)
    return drawing, [npn, resistor, nmos, cap], stack, strip


def main(sizing, gds):
    sizes = load_sizes(sizing)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("input_stage")

    def dev(name, labels=MAGIC_LABELS, terminals=None):
        return Device(ly, os.path.join(gds, "input_stage", "devices", name + ".gds"), labels,
                      "dev_" + name, terminals)

    npn = {s: dev(f"npn_{s.lower()}", NPN_LABELS, NPN_TERMINALS) for s in "PN"}
    nmos, cmim, rppd, ptap = dev("nmos"), dev("cmim"), dev("rppd"), dev("ptap")
    # A device GDS left from another size would still place: check it against the sizes.
    stripes = len(mos_stripes(Placed(nmos)))
    if stripes != sizes["nmos_ng"] + 1:
        raise PlaceError(f"input_stage: nmos.gds has {stripes} stripes, {sizing} asks "
                         f"ng = {sizes['nmos_ng']:g}")

    # landing, R1 and the npn row
    # The cross-coupling lands on the base strip right under the cap's inner corner, where
    # its tab comes down, so R1 sits a space outside the landing and the npn a space outside
    # R1, each base bar level with its resistor's top pin.
    landing_x = -SPACE / 2 - RF / 2
    resistor = Placed(rppd)
    pin = resistor.pin("R1").center()
    resistor = resistor.moved(landing_x - RF / 2 - SPACE - resistor.box.right, -pin.y)
    npns = {}
    for side in "PN":
        placed = Placed(npn[side], FLIP_Y)
        npns[side] = placed.moved(resistor.box.left - SPACE - placed.box.right,
                                  -placed.pin("B").center().y)
    low = min([resistor.box.bottom] + [p.box.bottom for p in npns.values()]
              + [collector_pad(p).bottom for p in npns.values()])
    high = max([resistor.box.top] + [p.box.top for p in npns.values()]
               + [base_strip(p, landing_x).top for p in npns.values()])

    # band: emitter stacks and cross-coupling level B (Metal4), level A (Metal3) above
    band_bottom = high + SPACE
    level_b = band_bottom + RF / 2
    level_a = level_b + RF + SPACE
    cap = Placed(cmim)
    cap = cap.moved(-SPACE / 2 - cap.box.right, level_a + RF / 2 + SPACE - cap.box.bottom)

    # nmos row, with room for the source bar
    mos = Placed(nmos)
    mos = mos.moved(0.0, low - 2 * SPACE - RF - mos.box.top)

    names = {"P": {"E": "EP", "O": "OP"}, "N": {"E": "EN", "O": "ON"}}
    emitter_stacks, strips = [], []
    for side in "PN":
        drawing, placed, stack, strip = half(npns[side], resistor, mos, cap, level_b, landing_x,
                                             names[side])
        if side == "N":
            drawing, placed = drawing.mirrored(), [p.mirrored() for p in placed]
            stack, strip = stack.transformed(MIRROR_X), strip.transformed(MIRROR_X)
        drawing.write(ly, top)
        for p in placed:
            p.insert(top)
        emitter_stacks.append(stack)
        strips.append(strip)

    # cross-coupling
    # C1's bottom plate (left) runs to BN on Metal3 at level A and C2's (right) to BP on
    # Metal4 at level B. Each tab drops from its cap's inner corner, so the wires cross once,
    # where C2's tab passes over C1's Metal3 run.
    wiring = Drawing()
    caps = (cap, cap.mirrored())
    for plate, strip, level, metal in ((caps[0].pin("C2"), strips[1], level_a, M3),
                                       (caps[1].pin("C2"), strips[0], level_b, M4)):
        tab_x = plate.right - RF / 2 if plate.center().x < 0 else plate.left + RF / 2
        tab = wiring.box(M5, db.DBox(tab_x - RF / 2, level - RF / 2, tab_x + RF / 2,
                                     plate.center().y))
        drop_x = strip.left + RF / 2 if strip.center().x > 0 else strip.right - RF / 2
        across, down = wiring.path(metal, [db.DPoint(tab_x, level), db.DPoint(drop_x, level),
                                           db.DPoint(drop_x, strip.center().y)], RF)
        wiring.via_array(metal, M5, across, tab)
        wiring.via_array(M1, metal, strip, down)
        for stack in emitter_stacks:  # the tab's Metal5 stays clear of the emitter stacks
            if abs(stack.center().x - tab_x) < (stack.width() + RF) / 2 + SPACE:
                raise PlaceError("input_stage: a cross-coupling tab runs into an emitter stack")

    # substrate tie under the VG strap, and the ports on the centre line
    gate = max(mos.pins("G"), key=lambda b: b.top)
    tie = Placed(ptap)
    tie = tie.moved(-tie.box.center().x, gate.bottom - SPACE - tie.box.top).insert(top)
    wiring.label(M1, "VSS", tie.box.center().x, tie.box.center().y)
    wiring.label(M1, "VG", 0.0, gate.center().y)
    wiring.label(M2, "VB", 0.0, resistor.pin("R2").center().y)
    wiring.write(ly, top)

    out = os.path.join(gds, "input_stage.gds")
    ly.write(out)
    box = top.dbbox()
    print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um = {box.area():.1f} um^2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[-1].strip())
    main(*sys.argv[1:])
