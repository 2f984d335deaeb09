"""layout/figures.py draws a PNG of a GDS and refuses what it cannot draw."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "figures.py"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def gds(path, cells=1, shapes=True, layer=(8, 0)):
    layout = db.Layout()
    layout.dbu = 0.005
    for i in range(cells):
        cell = layout.create_cell(f"cell{i}")
        if shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 10, 4))
            cell.shapes(layout.layer(8, 25)).insert(db.DText("VSS", 5, 2))
    layout.write(str(path))
    return path


def test_draws_a_png_with_its_cell(tmp_path):
    png = tmp_path / "out" / "cell0.png"
    res = run(gds(tmp_path / "one.gds"), png)
    assert res.returncode == 0, res.stderr
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_two_pairs_draw_two_pngs(tmp_path):
    first, second = tmp_path / "a.png", tmp_path / "b.png"
    res = run(gds(tmp_path / "one.gds"), first, gds(tmp_path / "two.gds"), second)
    assert res.returncode == 0, res.stderr
    assert first.is_file() and second.is_file()


@pytest.mark.parametrize("case, says", [
    ("missing", "no GDS"),
    ("garbled", "cannot be read"),
    ("two_tops", "2 top cells"),
    ("empty", "is empty"),
    ("no_kit_layer", "no layer of the kit's layer properties"),
])
def test_refuses_what_it_cannot_draw(tmp_path, case, says):
    path = tmp_path / f"{case}.gds"
    if case == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    elif case == "two_tops":
        gds(path, cells=2)
    elif case == "empty":
        gds(path, shapes=False)
    elif case == "no_kit_layer":
        layout = db.Layout()
        layout.create_cell("cell0").shapes(layout.layer(250, 77)).insert(db.Box(0, 0, 100, 100))
        layout.write(str(path))
    png = tmp_path / "out.png"
    png.write_bytes(b"old")
    res = run(path, png)
    assert res.returncode == 1 and says in res.stderr
    assert not png.exists()    # an old picture does not outlive a failed drawing


def test_refuses_arguments_that_are_not_pairs(tmp_path):
    one = gds(tmp_path / "one.gds")
    assert run(one).returncode == 2
    assert run(tmp_path / "x.png", one).returncode == 2


def test_refuses_without_the_kit(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    res = run(gds(tmp_path / "one.gds"), tmp_path / "out.png", env=env)
    assert res.returncode == 1 and "PDK_ROOT" in res.stderr
