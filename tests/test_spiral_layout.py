"""layout/spiral.py: the spiral cell as the kit's LVS deck reads inductor2, over its shield.

Each test builds the GDS with klayout.db and reads it back; none runs Magic, a deck or signoff."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import spiral  # noqa: E402

SIZES = "w = {w}\ns = {s}\nd = {d}\nnr_r = {n}\nlead_length = 20.0\n"
ONE, TWO = (10.0, 2.5, 40.0, 1), (6.0, 2.5, 30.0, 2)


def build(tmp_path, w, s, d, n, name="spiral_t"):
    sizing = tmp_path / f"{name}.toml"
    sizing.write_text(SIZES.format(w=w, s=s, d=d, n=n))
    paths = spiral.build(str(sizing), str(tmp_path / "gds"))
    ly = db.Layout()
    ly.read(paths[name])
    return ly, ly.top_cell()


def region(ly, cell, layer):
    return db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()


def texts(ly, cell, layer):
    return {s.text_string: s.text.trans.disp.to_p() for s in cell.shapes(ly.layer(*layer)).each()
            if s.is_text()}


@pytest.mark.parametrize("geometry", [ONE, TWO], ids=["one_turn", "two_turns"])
def test_cell_has_marker_pins_texts_and_shield(tmp_path, geometry):
    ly, top = build(tmp_path, *geometry)
    sp = spiral.Spiral(*geometry)
    marker = region(ly, top, spiral.IND)
    assert [p.bbox() for p in marker.each()] == [
        db.DBox(*sp.marker).to_itype(ly.dbu)]
    box = marker.bbox()
    pins = list(region(ly, top, spiral.IND_PIN).each())
    assert len(pins) == 2
    for p in pins:  # on the marker's lower edge, inside the marker, over the leads' TopMetal2
        assert p.bbox().bottom == box.bottom and box.contains(p.bbox().p2)
        assert (db.Region(p) - region(ly, top, spiral.TM2)).is_empty()
    ind = texts(ly, top, spiral.IND_TEXT)
    assert set(ind) == {"LA", "LB"}
    assert all(any(p.bbox().contains(at) for p in pins) for at in ind.values())
    assert set(texts(ly, top, spiral.TEXT)) == {"inductor2"}
    assert box.contains(texts(ly, top, spiral.TEXT)["inductor2"])
    assert set(texts(ly, top, (134, 25))) == {"LA", "LB"}
    assert set(texts(ly, top, (8, 25))) == {"VSS"}
    # the leads run on outside the marker
    assert not (region(ly, top, spiral.TM2) - marker).is_empty()
    # shield: one Metal1 tree, slotted, covering the stated share, tied to a ptap outside
    metal = region(ly, top, spiral.M1)
    assert metal.count() == 1 and list(metal.each())[0].holes() == 0
    assert (metal & marker).area() / marker.area() >= spiral.SHIELD_SHARE
    assert (metal & marker).edges().count() > 100  # the fingers' edges
    act = region(ly, top, spiral.ACTIV)
    assert not act.is_empty() and (act & marker).is_empty()
    assert not (act & metal).is_empty() and not region(ly, top, spiral.CONT).is_empty()
    if sp.nr_r == 2:
        assert region(ly, top, spiral.TV2).count() == 2 * sp.vias_per_pad()
        assert not region(ly, top, spiral.TM1).is_empty()


@pytest.mark.parametrize("geometry", [ONE, TWO, (7.37, 2.13, 41.11, 2)],
                         ids=["one_turn", "two_turns", "odd_sizes"])
def test_turn_widths_equal_w(tmp_path, geometry):
    ly, top = build(tmp_path, *geometry)
    w = round(geometry[0] / ly.dbu)
    inside = region(ly, top, spiral.TM2) & region(ly, top, spiral.IND)
    assert inside.width_check(w).is_empty()          # nothing narrower than w
    assert inside.sized(-(w // 2 + 1)).is_empty()    # nothing wider than w


def test_core_has_no_spiral(tmp_path):
    sizing = tmp_path / "spiral_t.toml"
    sizing.write_text(SIZES.format(w=10.0, s=2.5, d=40.0, n=1))
    paths = spiral.build(str(sizing), str(tmp_path / "gds"))
    ly = db.Layout()
    ly.read(paths["spiral_t_core"])
    top = ly.top_cell()
    for layer in (spiral.IND, spiral.IND_PIN, spiral.TM1, spiral.TV2):
        assert region(ly, top, layer).is_empty()
    assert region(ly, top, spiral.TM2).count() == 2          # the two leads only
    assert set(texts(ly, top, (134, 25))) == {"LA", "LB"}
    assert region(ly, top, spiral.M1).count() == 1


def test_committed_schematic_follows_the_sizing():
    sp, _ = spiral.load(ROOT / "sizing" / "spiral_la.toml")
    assert (ROOT / "cells" / "spiral_la.spice").read_text() == spiral.schematic("spiral_la", sp)


@pytest.mark.parametrize("text,says", [
    (None, "not found"),
    ("w = 10.0\ns = [\n", "not valid TOML"),
    ("w = 10.0\ns = 2.5\nd = 40.0\nlead_length = 20.0\n", "missing key 'nr_r'"),
    ('w = "10u"\ns = 2.5\nd = 40.0\nnr_r = 1\nlead_length = 20.0\n', "'w' = '10u' is not a number"),
    ("w = 10.0\ns = 2.5\nd = 40.0\nnr_r = 1.5\nlead_length = 20.0\n", "whole number"),
    ("w = 10.0\ns = 2.5\nd = 40.0\nnr_r = 3\nlead_length = 20.0\n", "only 1 and 2 turns"),
    ("w = 1.99\ns = 2.5\nd = 40.0\nnr_r = 1\nlead_length = 20.0\n", "TM2.a"),
    ("w = 10.0\ns = 2.5\nd = 40.0\nnr_r = 1\nlead_length = 9.99\n", "shorter than"),
])
def test_bad_sizing_fails_clearly(tmp_path, text, says):
    path = tmp_path / "spiral_bad.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit, match=says):
        spiral.build(str(path), str(tmp_path / "gds"))
    assert not (tmp_path / "gds" / "spiral_bad.gds").exists()


def test_long_wide_leads_close_together_refused(tmp_path):
    """TM2.bR: leads wider than 5 um, side by side over more than 50 um, need 5 um apart."""
    sp = spiral.Spiral(10.0, 2.5, 40.0, 1)   # leads 2.5 um apart
    ly = db.Layout()
    with pytest.raises(SystemExit, match="TM2.bR"):
        spiral.draw(ly, ly.create_cell("t"), sp, 50.01)
    spiral.draw(ly, ly.create_cell("u"), sp, 50.0)


def test_a_cell_naming_a_coil_draws_the_coil_that_dibas_chose():
    import tomllib
    coils = tomllib.loads((ROOT / "sizing" / "inductors.toml").read_text())
    sp, lead = spiral.load(ROOT / "sizing" / "spiral_la.toml")
    la = coils["la"]
    assert (sp.w, sp.s, sp.d, sp.nr_r) == (la["w"], la["s"], la["d"], la["nr_r"])
    assert lead == 20.0


@pytest.mark.parametrize("coils,says", [
    (None, "is not found"), ("[lb]\nw = 10.0\n", "coil 'la' is not in"),
    ("[la\n", "not valid TOML")])
def test_a_coil_that_cannot_be_read_fails(tmp_path, coils, says):
    (tmp_path / "spiral_t.toml").write_text('coil = "la"\nlead_length = 20.0\n')
    if coils is not None:
        (tmp_path / "inductors.toml").write_text(coils)
    with pytest.raises(SystemExit, match=says):
        spiral.load(tmp_path / "spiral_t.toml")
