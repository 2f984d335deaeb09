"""The flow netlists several cells side by side, each from its own sizing file, with the SG13G2
kit whatever PDK the environment names, and `make gds` draws the spiral cells and no cell
without a layout."""

import os
import re
import tomllib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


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
    shutil.copy(ROOT / "tests" / "cases" / "input_copy_seed.toml",
                work / "sizing" / "input_copy.toml")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    return work, home


def make(work, home, targets, cells, pdk="ihp-sg13g2", path=None, spirals=""):
    assert shutil.which("xschem"), "xschem not found on PATH"
    env = dict(os.environ, HOME=str(home), PDK=pdk)
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    res = subprocess.run(
        ["make", *targets, f"PYTHON={sys.executable}", f"CELL_NAMES={' '.join(cells)}",
         f"SPIRALS={spirals}"], cwd=work, env=env, capture_output=True, text=True, timeout=300)
    assert res.returncode == 0, res.stdout + res.stderr
    return res.stdout


def instance(netlist, name):
    line = re.search(rf"^{name} .*$", netlist, re.M)
    assert line, f"no {name} in\n{netlist}"
    return dict(re.findall(r"(\w+)=(\S+)", line.group(0)))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    work, home = project(tmp_path_factory.mktemp("cells"))
    return work, make(work, home, ["netlists", "gds"], ["input_stage", "input_copy"],
                      spirals="sizing/spiral_la.toml")


COMMITTED = tomllib.loads((ROOT / "sizing" / "input_stage.toml").read_text())


@pytest.mark.parametrize("cell,nx_p,nx_n,casc_w,la_d", [
    ("input_stage", COMMITTED["nx_p"], COMMITTED["nx_n"], COMMITTED["casc_w_um"],
     COMMITTED["la_d_um"]),
    ("input_copy", 8, 2, 4.0, 80.0),
])
def test_two_cells_in_one_run(built, cell, nx_p, nx_n, casc_w, la_d):
    work, out = built
    assert f"netlist  {cell}" in out, out

    # netlist and bench parameters
    netlist = (work / "cells" / f"{cell}.spice").read_text()
    assert re.search(rf"^\.subckt {cell} ", netlist, re.M), netlist
    assert instance(netlist, "XQ1")["Nx"] == str(nx_p)
    assert instance(netlist, "XQ2")["Nx"] == str(nx_n)
    for name in ("XM1", "XM2"):
        assert instance(netlist, name)["w"] == f"{casc_w:g}u"
    assert instance(netlist, "XL4")["d"] == f"{la_d:g}u"
    params = (work / "cells" / f"{cell}_params.spice").read_text()
    assert f".param {cell}_nx_p = {nx_p}\n" in params
    assert f".param {cell}_casc_w_um = {casc_w:g}\n" in params

    # no layout: neither its devices nor its GDS are drawn
    assert f"devices  {cell}" not in out, out
    assert not (work / "build" / "gds" / cell).exists()
    assert not (work / "build" / "gds" / f"{cell}.gds").exists()


def test_gds_draws_the_spirals(built):
    work, _ = built
    gds = work / "build" / "gds"
    assert sorted(p.name for p in gds.glob("*.gds")) == ["spiral_la.gds", "spiral_la_core.gds"]


def test_other_kit_in_environment_ignored(tmp_path):
    # xschem takes the kit from PDK, and so would Magic; stand-ins first on PATH note what
    # they were given and run the real tools. `make gds` runs no Magic now that no cell
    # draws Magic devices.
    work, home = project(tmp_path)
    stand_ins = tmp_path / "bin"
    stand_ins.mkdir()
    for tool in ("xschem", "magic"):
        script = stand_ins / tool
        script.write_text(f'#!{shutil.which("sh")}\necho "$PDK" >> {tmp_path / tool}.pdk\n'
                          f'exec {shutil.which(tool) or "false"} "$@"\n')
        script.chmod(0o755)
    make(work, home, ["netlists", "gds"], ["input_stage"], pdk="nokit", path=stand_ins)
    assert (tmp_path / "xschem.pdk").read_text() == "ihp-sg13g2\n"
    assert not (tmp_path / "magic.pdk").exists()
    netlist = (work / "cells" / "input_stage.spice").read_text()
    assert re.search(r"^XQ1 \S+ \S+ \S+ \S+ npn13G2 Nx=4$", netlist, re.M), netlist
    w, ng = COMMITTED["casc_w_um"], COMMITTED["casc_ng"]
    assert re.search(rf"^XM1 \S+ \S+ \S+ \S+ sg13_lv_nmos w={w:g}u l=0.13u ng={ng} m=1 rfmode=1$",
                     netlist, re.M), netlist


def test_layout_cell_without_sizing_stops_gds(tmp_path):
    # A cell named in LAYOUT_CELLS still gets its devices drawn from its sizing file, and
    # a missing one stops the build before anything is drawn.
    work, home = project(tmp_path)
    env = dict(os.environ, HOME=str(home))
    res = subprocess.run(
        ["make", "gds", f"PYTHON={sys.executable}", "LAYOUT_CELLS=no_such_cell", "SPIRALS="],
        cwd=work, env=env, capture_output=True, text=True, timeout=120)
    assert res.returncode != 0
    assert "sizing/no_such_cell.toml" in res.stdout + res.stderr, res.stdout + res.stderr
    assert not (work / "build" / "gds" / "no_such_cell.gds").exists()


def test_missing_sizing_file_stops_the_flow(tmp_path):
    work, home = project(tmp_path)
    env = dict(os.environ, HOME=str(home))
    res = subprocess.run(
        ["make", "netlists", f"PYTHON={sys.executable}", "CELL_NAMES=input_stage no_such_cell"],
        cwd=work, env=env, capture_output=True, text=True, timeout=120)
    assert res.returncode != 0
    assert "sizing/no_such_cell.toml not found" in res.stderr, res.stdout + res.stderr
    assert not (work / "cells" / "no_such_cell.spice").exists()
