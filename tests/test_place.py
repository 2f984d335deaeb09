"""layout/place.py: the pin reader, the via stack's rule sizes and mirrored placement.

Each test draws the small GDS it reads with klayout.db; none runs Magic or signoff."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import place  # noqa: E402
from place import M1, M2, M3, M4, M5, TM1, Device, Drawing, Placed, rule  # noqa: E402


def fake_device(path, labels):
    """Two Metal1 pads, A at x 0..1 and B at x 3..4, and the given labels on 8/25."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell("fake")
    m1, t1 = ly.layer(8, 0), ly.layer(8, 25)
    c.shapes(m1).insert(db.DBox(0, 0, 1, 2))
    c.shapes(m1).insert(db.DBox(3, 0, 4, 2))
    for name, x, y in labels:
        c.shapes(t1).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    ly.write(str(path))
    return str(path)


def read(path):
    return Device(db.Layout(), path, place.MAGIC_LABELS)


def test_pin_is_the_shape_under_its_label(tmp_path):
    dev = read(fake_device(tmp_path / "d.gds", [("A", 0.5, 1), ("B", 3.5, 1)]))
    assert dev.pins == {"A": [db.DBox(0, 0, 1, 2)], "B": [db.DBox(3, 0, 4, 2)]}
    assert dev.box == db.DBox(0, 0, 4, 2)
    texts = [s for s in dev.cell.shapes(dev.layout.layer(8, 25)).each() if s.is_text()]
    assert texts == []  # stripped: they would name nets inside the extraction


def test_label_without_metal_fails(tmp_path):
    path = fake_device(tmp_path / "d.gds", [("A", 0.5, 1), ("X", 2, 1)])
    with pytest.raises(SystemExit, match="label 'X' at \\(2, 1\\) on 8/25 has no metal under it"):
        read(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="none.gds not found"):
        read(str(tmp_path / "none.gds"))


def cuts_and_pads(d, cut, lower, upper):
    got = {layer: [b for l, b in d.boxes if l == layer] for layer in (cut, lower, upper)}
    return got[cut], got[lower][0], got[upper][0]


@pytest.mark.parametrize("lower,upper,cut,size,enc_lo,enc_hi", [
    (M1, M2, (19, 0), "V1_a", "V1_c1", "Vn_c1"),
    (M5, TM1, (125, 0), "TV1_a", "TV1_c", "TV1_d"),
])
def test_via_stack_cut_size_and_enclosure(lower, upper, cut, size, enc_lo, enc_hi):
    d = Drawing()
    d.via_stack(lower, upper, db.DBox(1, 1, 1, 1))
    cuts, lo, hi = cuts_and_pads(d, cut, lower, upper)
    assert cuts
    for c in cuts:
        assert c.width() == pytest.approx(rule(size)) and c.height() == pytest.approx(rule(size))
        for pad, enc in ((lo, rule(enc_lo)), (hi, rule(enc_hi))):
            assert c.enlarged(enc - 1e-6, enc - 1e-6).inside(pad)


def test_via_stack_pads_meet_width_and_area():
    d = Drawing()
    m1 = d.via_stack(M1, M2, db.DBox(0, 0, 0, 0))
    tm1 = d.via_stack(M5, TM1, db.DBox(0, 0, 0, 0))
    assert m1.area() >= max(rule("M1_d"), rule("Mn_d")) - 1e-9
    assert min(tm1.width(), tm1.height()) >= rule("TM1_a") - 1e-9


def test_mirrored_pin_lands_at_minus_x(tmp_path):
    dev = read(fake_device(tmp_path / "d.gds", [("B", 3.5, 1)]))
    p = Placed(dev).moved(-7.0, 2.0)
    m = p.mirrored()
    assert p.pin("B").center().x == pytest.approx(-3.5)
    assert m.pin("B").center().x == pytest.approx(3.5)
    assert m.pin("B").center().y == pytest.approx(p.pin("B").center().y)
    assert m.box == db.DBox(3.0, 2.0, 7.0, 4.0)


def test_array_rules_from_the_deck():
    # the widths below are worked from these values
    assert (rule("Vn_a"), rule("Vn_b"), rule("Vn_b1"), rule("Vn_b1_nr")) == (0.19, 0.22, 0.29, 3)
    assert (rule("V1_a"), rule("V1_b"), rule("V1_b1"), rule("V1_b1_nr")) == (0.19, 0.22, 0.29, 3)
    assert (rule("V1_c1"), rule("Vn_c1")) == (0.05, 0.05)
    assert (rule("TV1_a"), rule("TV1_b"), rule("TV1_c"), rule("TV1_d")) == (0.42, 0.42, 0.1, 0.42)


def array_width(n, size, space, enclosure):
    return n * size + (n - 1) * space + 2 * enclosure


@pytest.mark.parametrize("lower", [M1, M2])
def test_cuts_per_side(lower):
    # 3 x 3 keeps the 0.22 um space; 4 x 4 and more need 0.29 um (V1.b1, Vn.b1)
    three = array_width(3, 0.19, 0.22, 0.05)
    four = array_width(4, 0.19, 0.29, 0.05)
    assert place.cuts_per_side(lower, three) == 3
    assert place.cuts_per_side(lower, four - 0.01) == 3  # 4 x 4 at 0.22 would fit here
    assert place.cuts_per_side(lower, four) == 4
    assert place.cuts_per_side(lower, 2.5) == 5


def test_top_via_cuts_per_side():
    two = array_width(2, 0.42, 0.42, 0.42)  # TopMetal1's enclosure on every side
    assert place.cuts_per_side(M5, two - 0.005) == 1
    assert place.cuts_per_side(M5, two) == 2
    assert place.cuts_per_side(M5, 2.5) == 2


@pytest.mark.parametrize("width,per_side", [(1.0, 2), (1.72, 3), (1.73, 4), (2.5, 5)])
def test_via_array_fills_the_narrower_wire(width, per_side):
    d = Drawing()
    lower = db.DBox(0, -width / 2, 20, width / 2)  # a Metal2 run
    upper = db.DBox(17, -5, 20, 10)                # a wider Metal4 drop across its end
    pad = d.via_array(M2, M4, lower, upper)
    assert pad.width() == pytest.approx(width) and pad.height() == pytest.approx(width)
    for cut in ((29, 0), (49, 0)):
        cuts = [b for layer, b in d.boxes if layer == cut]
        assert len(cuts) == per_side ** 2
        assert len({round(c.left, 3) for c in cuts}) == per_side
        for c in cuts:
            assert c.enlarged(0.05 - 1e-6, 0.05 - 1e-6).inside(pad)
        if per_side > 3:
            lefts = sorted({round(c.left, 3) for c in cuts})
            assert min(b - a for a, b in zip(lefts, lefts[1:])) >= 0.19 + 0.29 - 1e-6


def test_via_array_refuses_a_single_cut():
    d = Drawing()
    with pytest.raises(SystemExit, match="too narrow for a via array"):
        d.via_array(M2, M3, db.DBox(0, 0, 10, 0.4), db.DBox(0, 0, 0.4, 10))


def test_via_array_refuses_wires_apart():
    d = Drawing()
    with pytest.raises(SystemExit, match="do not overlap"):
        d.via_array(M2, M3, db.DBox(0, 0, 10, 2), db.DBox(20, 0, 22, 10))
