"""The flow builds several cells side by side, each from its own sizing file into its own
netlist and device folder, with the SG13G2 kit whatever PDK the environment names."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
EMITTER_WINDOW = (33, 0)   # EmWind: one shape per npn13G2 emitter
ACTIVE = (1, 0)            # Activ: the nmos channel's width per finger


def project(tmp_path):
    """A copy of what the netlist and layout targets read, with input_copy added: the input
    stage's schematic under another name and its own sizing file from tests/cases."""
    work = tmp_path / "project"
    work.mkdir()
    shutil.copy(ROOT / "Makefile", work)
    for folder in ("xschem", "layout", "sizing"):
        shutil.copytree(ROOT / folder, work / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "xschem" / "input_stage.sch", work / "xschem" / "input_copy.sch")
    shutil.copy(ROOT / "tests" / "cases" / "input_copy.toml", work / "sizing")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    return work, home


def make(work, home, targets, cells, pdk="ihp-sg13g2", path=None):
    assert shutil.which("xschem"), "xschem not found on PATH"
    assert shutil.which("magic"), "magic not found on PATH"
    env = dict(os.environ, HOME=str(home), PDK=pdk)
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    res = subprocess.run(
        ["make", *targets, f"PYTHON={sys.executable}", f"CELL_NAMES={' '.join(cells)}",
         "SPIRALS="], cwd=work, env=env, capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    return res.stdout


def instance(netlist, name):
    line = re.search(rf"^{name} .*$", netlist, re.M)
    assert line, f"no {name} in\n{netlist}"
    return dict(re.findall(r"(\w+)=(\S+)", line.group(0)))


def shapes(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.find_layer(*layer)
    assert index is not None, f"{gds} has no layer {layer}"
    return [shape.dbox for shape in top.shapes(index).each()]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    work, home = project(tmp_path_factory.mktemp("cells"))
    return work, make(work, home, ["netlists", "gds"], ["input_stage", "input_copy"])


@pytest.mark.parametrize("cell,nx_p,nx_n,nmos_w", [
    ("input_stage", 4, 4, 2.0),
    ("input_copy", 8, 2, 4.0),
])
def test_two_cells_in_one_run(built, cell, nx_p, nx_n, nmos_w):
    work, out = built
    assert f"netlist  {cell}" in out and f"devices  {cell}" in out, out

    # netlist and bench parameters
    netlist = (work / "cells" / f"{cell}.spice").read_text()
    assert re.search(rf"^\.subckt {cell} ", netlist, re.M), netlist
    assert instance(netlist, "XQ1")["Nx"] == str(nx_p)
    assert instance(netlist, "XQ2")["Nx"] == str(nx_n)
    for name in ("XM1", "XM2"):
        assert instance(netlist, name)["w"] == f"{nmos_w:g}u"
    params = (work / "cells" / f"{cell}_params.spice").read_text()
    assert f".param {cell}_nx_p = {nx_p}\n" in params
    assert f".param {cell}_nmos_w_um = {nmos_w:g}\n" in params

    # device GDS
    devices = work / "build" / "gds" / cell / "devices"
    assert len(shapes(devices / "npn_p.gds", EMITTER_WINDOW)) == nx_p
    assert len(shapes(devices / "npn_n.gds", EMITTER_WINDOW)) == nx_n
    active = shapes(devices / "nmos.gds", ACTIVE)
    assert len(active) == 1
    assert active[0].height() * 2 == pytest.approx(nmos_w, abs=0.01)  # ng = 2
    assert (work / "build" / "gds" / cell / "magic.log").stat().st_size > 0

    # only input_stage has a layout script
    assert (work / "build" / "gds" / f"{cell}.gds").exists() == (cell == "input_stage")


def test_other_kit_in_environment_ignored(tmp_path):
    # xschem and Magic take the kit from PDK; stand-ins first on PATH note what they were
    # given and run the real tools.
    work, home = project(tmp_path)
    stand_ins = tmp_path / "bin"
    stand_ins.mkdir()
    for tool in ("xschem", "magic"):
        script = stand_ins / tool
        script.write_text(f'#!{shutil.which("sh")}\necho "$PDK" >> {tmp_path / tool}.pdk\n'
                          f'exec {shutil.which(tool)} "$@"\n')
        script.chmod(0o755)
    make(work, home, ["netlists", "gds"], ["input_stage"], pdk="nokit", path=stand_ins)
    for tool in ("xschem", "magic"):
        assert (tmp_path / f"{tool}.pdk").read_text() == "ihp-sg13g2\n"
    netlist = (work / "cells" / "input_stage.spice").read_text()
    assert re.search(r"^XQ1 \S+ \S+ \S+ \S+ npn13G2 Nx=4$", netlist, re.M), netlist
    assert re.search(r"^XM1 \S+ \S+ \S+ \S+ sg13_lv_nmos w=2u l=0.13u ng=2 m=1$", netlist, re.M)


def test_missing_sizing_file_stops_the_flow(tmp_path):
    work, home = project(tmp_path)
    env = dict(os.environ, HOME=str(home))
    res = subprocess.run(
        ["make", "netlists", f"PYTHON={sys.executable}", "CELL_NAMES=input_stage no_such_cell"],
        cwd=work, env=env, capture_output=True, text=True, timeout=120)
    assert res.returncode != 0
    assert "sizing/no_such_cell.toml not found" in res.stderr, res.stdout + res.stderr
    assert not (work / "cells" / "no_such_cell.spice").exists()
