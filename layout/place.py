"""Placement and wiring for the klayout.db cell scripts.

A device is read from the GDS that its generator wrote: its bounding box and its pins, where a
pin is the drawn metal shape that holds a terminal's label. Cell scripts place devices from
those boxes and pins, mirror the P side about x = 0, and join pins with straps, via stacks and
via arrays whose cut sizes, spaces, enclosures, widths and areas come from the kit's rule deck.
So a new size moves the layout and no coordinate of a device or wire is written in a cell script.
"""
import json
import math
import os

import klayout.db as db

GRID = 0.005  # the kit's manufacturing grid (um): every drawn edge lies on it

# GDS (layer, datatype) of the metals, bottom to top, and of the cut above each of them.
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
CUT_ABOVE = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0), M5: (125, 0)}
LABEL_DATATYPE = 25  # text on a metal's datatype 25 names a net in Magic's extraction

# Magic's generators label terminals on the metal's datatype 25 over the drawn metal;
# the kit's npn13G2 PCell writes C/B/E on 63/0 (a comment layer for Magic) over pin shapes,
# among other texts there (the device name, its emitter area) that are no terminals.
MAGIC_LABELS = {(m[0], LABEL_DATATYPE): [m] for m in METALS}
NPN_LABELS = {(63, 0): [(8, 2), (10, 2)]}
NPN_TERMINALS = ("C", "B", "E")

# x -> -x: the N side is the P side's mirror about the centre line.
MIRROR_X = db.DTrans(db.DTrans.M90)

RULE_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class PlaceError(SystemExit):
    """A device or a placement that the cell cannot be drawn from (exits with its message)."""


_rules = {}


def rule(name):
    """A value of the kit's rule deck (um or um^2), read once from $PDK_ROOT."""
    if not _rules:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise PlaceError("place: PDK_ROOT is not set; the rule deck is read from the kit")
        with open(os.path.join(root, RULE_DECK)) as f:
            _rules.update(json.load(f)["drc_rules"])
    return _rules[name]


def metal_rules(metal):
    """(min width, min space, min area) of a metal."""
    if metal == M1:
        return rule("M1_a"), rule("M1_b"), rule("M1_d")
    if metal == TM1:
        return rule("TM1_a"), rule("TM1_b"), 0.0  # no area rule: its width rule is larger
    return rule("Mn_a"), rule("Mn_b"), rule("Mn_d")


def cut_rules(lower):
    """(size, space, space in an array of more than n rows and n columns, n,
    enclosure by the lower metal, enclosure by the upper metal) of the cut above `lower`.
    Enclosures are the endcap values on every side (V1.c1, Vn.c1; the deck's M2.c1 to M5.c1
    ask the same 0.05 of the upper metal), so any side of a pad may be a line end."""
    if lower == M1:
        return (rule("V1_a"), rule("V1_b"), rule("V1_b1"), rule("V1_b1_nr"),
                rule("V1_c1"), rule("Vn_c1"))
    if lower == M5:
        # TopVia1 has no wider space for large arrays.
        return (rule("TV1_a"), rule("TV1_b"), rule("TV1_b"), math.inf,
                rule("TV1_c"), rule("TV1_d"))
    return (rule("Vn_a"), rule("Vn_b"), rule("Vn_b1"), rule("Vn_b1_nr"),
            rule("Vn_c1"), rule("Vn_c1"))


def on_grid(v, how=round):
    """v on the grid: nearest (round), or down or up (math.floor, math.ceil)."""
    n = v / GRID
    n += 1e-6 if how is math.floor else -1e-6 if how is math.ceil else 0.0  # float noise
    return how(n) * GRID


def snap_out(b):
    """The smallest box on the grid that holds b."""
    return db.DBox(on_grid(b.left, math.floor), on_grid(b.bottom, math.floor),
                   on_grid(b.right, math.ceil), on_grid(b.top, math.ceil))


def _shapes(layout, cell, layer):
    """(shape, DCplxTrans) of every shape on a layer, through the hierarchy, in um."""
    li = layout.find_layer(*layer)
    if li is None:
        return
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        yield it.shape(), it.dtrans()
        it.next()


def read_pins(layout, cell, labels, where, terminals=None):
    """{label text: [DBox]} from a device: each label on a label layer names the shape on its
    pin layers that holds the label's point. A label over no such shape is an error.
    terminals: the texts to read (default: every text on the label layers)."""
    pins = {}
    for text_layer, pin_layers in labels.items():
        shapes = [s.dpolygon.transformed(t) for m in pin_layers
                  for s, t in _shapes(layout, cell, m) if not s.is_text()]
        for s, t in _shapes(layout, cell, text_layer):
            if not s.is_text():
                continue
            text = s.dtext.transformed(t)
            if terminals is not None and text.string not in terminals:
                continue
            at = text.trans.disp.to_p()
            under = [p for p in shapes if p.inside(at)]
            if not under:
                raise PlaceError(
                    f"place: {where}: label '{text.string}' at ({at.x:g}, {at.y:g}) on "
                    f"{text_layer[0]}/{text_layer[1]} has no metal under it on "
                    + ", ".join(f"{a}/{b}" for a, b in pin_layers))
            box = min(under, key=lambda p: p.area()).bbox()  # the most specific shape
            if box not in pins.setdefault(text.string, []):
                pins[text.string].append(box)
    return pins


class Device:
    """A device from its own GDS, copied into the assembly's layout with its labels stripped.

    Labels on datatype 25 are removed: in the assembly they would name nets after the device's
    terminals inside the extraction. The pins read from them stay with the device."""

    def __init__(self, layout, path, labels, name=None, terminals=None):
        if not os.path.isfile(path):
            raise PlaceError(f"place: {path} not found (was the device drawn?)")
        src = db.Layout()
        src.read(path)
        top = src.top_cell()
        self.path = path
        self.pins = read_pins(src, top, labels, path, terminals)
        if terminals is not None and set(terminals) - set(self.pins):
            raise PlaceError(f"place: {path} has no label for "
                             + ", ".join(sorted(set(terminals) - set(self.pins))))
        for li in src.layer_indexes():
            if src.get_info(li).datatype == LABEL_DATATYPE:
                src.clear_layer(li)
        self.layout = layout
        self.cell = layout.create_cell(name or top.name)
        self.cell.copy_tree(top)
        self.box = self.cell.dbbox()

    def boxes(self, layer):
        """Bounding boxes of the device's shapes on a layer (device coordinates)."""
        return [s.dbbox().transformed(t) for s, t in _shapes(self.layout, self.cell, layer)
                if not s.is_text()]


class Placed:
    """A device at a transformation: its box and pins where they land in the cell."""

    def __init__(self, dev, trans=db.DTrans()):
        self.dev, self.trans = dev, trans

    @property
    def box(self):
        return self.dev.box.transformed(self.trans)

    def pins(self, name):
        if name not in self.dev.pins:
            raise PlaceError(f"place: {self.dev.path} has no pin '{name}' "
                             f"(pins: {', '.join(sorted(self.dev.pins))})")
        return [b.transformed(self.trans) for b in self.dev.pins[name]]

    def pin(self, name):
        """The one shape of a pin (several are an error: use pins())."""
        found = self.pins(name)
        if len(found) != 1:
            raise PlaceError(f"place: {self.dev.path}: pin '{name}' has {len(found)} shapes")
        return found[0]

    def boxes(self, layer):
        return [b.transformed(self.trans) for b in self.dev.boxes(layer)]

    def layer_box(self, layer):
        """The extent of the device's shapes on a layer."""
        out = db.DBox()
        for b in self.boxes(layer):
            out += b
        return out

    def moved(self, dx, dy):
        """The same device shifted by (dx, dy), snapped to the grid."""
        return Placed(self.dev, db.DTrans(db.DVector(on_grid(dx), on_grid(dy))) * self.trans)

    def mirrored(self):
        """The same device mirrored about x = 0: a pin at x lands at -x."""
        return Placed(self.dev, MIRROR_X * self.trans)

    def insert(self, cell):
        cell.insert(db.DCellInstArray(self.dev.cell.cell_index(), self.trans))
        return self


def mos_stripes(p, active=(1, 0), metal=M1):
    """[(terminal, DBox)] of a Magic MOS's source and drain stripes, left to right.

    Magic labels one stripe of each terminal only at some finger counts (D0 S1 D2 ... and the
    last stripe of an even count unlabelled); stripes alternate drain and source under the
    gates, so each stripe takes the terminal of the labelled stripes of its own parity."""
    act = p.layer_box(active)
    stripes = sorted((b for b in p.boxes(metal) if b.overlaps(act)), key=lambda b: b.left)
    label = {}
    for name in p.dev.pins:
        if name[:1] in ("D", "S") and (name[1:].isdigit() or not name[1:]):
            for b in p.pins(name):
                if b not in stripes:
                    raise PlaceError(
                        f"place: {p.dev.path}: pin {name} is no stripe over the active area")
                label[stripes.index(b)] = name[0]
    out = []
    for i, b in enumerate(stripes):
        same = {t for j, t in label.items() if j % 2 == i % 2}
        if len(same) != 1:
            raise PlaceError(f"place: {p.dev.path}: stripe {i} has terminals {same or 'none'}")
        out.append((same.pop(), b))
    return out


class Drawing:
    """Boxes and labels drawn for one part of a cell, in um; mirrored as a whole."""

    def __init__(self):
        self.boxes, self.labels = [], []

    def box(self, layer, b):
        b = snap_out(b)
        self.boxes.append((layer, b))
        return b

    def label(self, metal, name, x, y):
        """A port's name on the metal's datatype 25 (Magic's net label), in the top cell."""
        self.labels.append(((metal[0], LABEL_DATATYPE), name, db.DPoint(on_grid(x), on_grid(y))))

    def path(self, layer, points, width):
        """A Manhattan wire through points, as its segments' boxes; each segment runs width/2
        past its ends so that corners are filled."""
        h = width / 2
        out = []
        for a, b in zip(points, points[1:]):
            if a.x != b.x and a.y != b.y:
                raise PlaceError(f"place: wire segment {a} -> {b} is not horizontal or vertical")
            out.append(self.box(layer, db.DBox(min(a.x, b.x) - h, min(a.y, b.y) - h,
                                               max(a.x, b.x) + h, max(a.y, b.y) + h)))
        return out

    def strap(self, layer, a, b):
        """Join two pin boxes with a straight strap over the band they share in y (or in x)."""
        y0, y1 = max(a.bottom, b.bottom), min(a.top, b.top)
        x0, x1 = max(a.left, b.left), min(a.right, b.right)
        if y1 > y0:
            return self.box(layer, db.DBox(min(a.right, b.right), y0, max(a.left, b.left), y1))
        if x1 > x0:
            return self.box(layer, db.DBox(x0, min(a.top, b.top), x1, max(a.bottom, b.bottom)))
        raise PlaceError(f"place: pins {a} and {b} share no row or column for a strap")

    def via_stack(self, lower, upper, region, area=True):
        """Cuts from `lower` up to `upper` over a region, with a pad on every metal between.
        area=False: the caller runs a wire from every pad, which meets the min area, so the
        pads only hold the cuts (a pad grown for area would crowd a MOS's stripes)."""
        pad = stack_pad(lower, upper, region, area)
        metals = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for m in metals:
            self.box(m, pad)
        for m in metals[:-1]:
            for c in cut_array(m, pad):
                self.box(CUT_ABOVE[m], c)
        return pad

    def via_array(self, lower, upper, lower_wire, upper_wire):
        """Join a wire on `lower` to one on `upper`: a square pad as wide as the narrower wire,
        centred where they overlap, on every metal between, each level filled with n x n cuts."""
        overlap = lower_wire & upper_wire
        if overlap.empty():
            raise PlaceError(f"place: wires {lower_wire} and {upper_wire} do not overlap")
        side = min(min(w.width(), w.height()) for w in (lower_wire, upper_wire))
        c = overlap.center()
        region = db.DBox(c.x - side / 2, c.y - side / 2, c.x + side / 2, c.y + side / 2)
        pad = stack_pad(lower, upper, region, area=False)
        metals = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for m in metals[:-1]:
            if cuts_per_side(m, min(pad.width(), pad.height())) < 2:
                raise PlaceError(f"place: a {side:g} um wire from {m[0]}/{m[1]} up holds one "
                                 "cut: too narrow for a via array")
        return self.via_stack(lower, upper, region, area=False)

    def mirrored(self):
        out = Drawing()
        out.boxes = [(layer, b.transformed(MIRROR_X)) for layer, b in self.boxes]
        out.labels = [(layer, name, MIRROR_X * p) for layer, name, p in self.labels]
        return out

    def write(self, layout, cell):
        for layer, b in self.boxes:
            cell.shapes(layout.layer(*layer)).insert(b)
        for layer, name, p in self.labels:
            cell.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(p - db.DPoint())))


def stack_pad(lower, upper, region, area=True):
    """The pad box of a via stack over a region: grown about the region's centre until every
    metal of the stack holds one cut with its enclosures, its min width and (area=True) its
    min area."""
    metals = METALS[METALS.index(lower):METALS.index(upper) + 1]
    if len(metals) < 2:
        raise PlaceError(f"place: no via from {lower} to {upper}")
    need, least = 0.0, 0.0
    for m in metals:
        w, _, a = metal_rules(m)
        need, least = max(need, w), max(least, a if area else 0.0)
    for m in metals[:-1]:
        size, _, _, _, lo, hi = cut_rules(m)
        need = max(need, size + 2 * max(lo, hi))
    w, h = max(region.width(), need), max(region.height(), need)
    if w * h < least:  # a square, or a longer bar along the region's long side
        side = math.sqrt(least)
        if max(w, h) < side:
            w, h = side, side
        elif region.height() >= region.width():
            h = least / w
        else:
            w = least / h
    c = region.center()
    return snap_out(db.DBox(c.x - w / 2, c.y - h / 2, c.x + w / 2, c.y + h / 2))


def _count(length, size, space):
    return max(1, int((length + space + 1e-9) // (size + space)))


def cuts_per_side(lower, side):
    """How many cuts above `lower` a square pad of `side` um holds along each edge."""
    size, space, space_big, nr, lo, hi = cut_rules(lower)
    inner = side - 2 * max(lo, hi)
    n = _count(inner, size, space)
    if n > nr:  # an n x n array of more than nr needs the wider space (V1.b1, Vn.b1)
        n = _count(inner, size, space_big)
    return n


def cut_array(lower, pad):
    """The cuts above `lower` that fit in a pad with their enclosures, centred on the grid."""
    size, space, space_big, nr, lo, hi = cut_rules(lower)
    inner = pad.enlarged(-max(lo, hi), -max(lo, hi))
    nx, ny = _count(inner.width(), size, space), _count(inner.height(), size, space)
    if nx > nr and ny > nr:  # large arrays need the wider space (V1.b1, Vn.b1)
        space = space_big
        nx, ny = _count(inner.width(), size, space), _count(inner.height(), size, space)
    pitch = size + space
    x0 = inner.left + on_grid((inner.width() - (nx * pitch - space)) / 2, math.floor)
    y0 = inner.bottom + on_grid((inner.height() - (ny * pitch - space)) / 2, math.floor)
    return [db.DBox(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            for i in range(nx) for j in range(ny)]
