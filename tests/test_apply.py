"""dibas apply: sizes from the sizing file reach the xschem schematic and its netlist."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dibas.apply import apply_text
from dibas.sizing import load_sizes

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "input_stage.toml"


def _sizes(**changes):
    s = load_sizes(SIZING)
    s.update(changes)
    return s


SCH = """v {xschem version=3.4.7 file_version=1.2}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=M1 l=0.13u w="2u" ng=2 m=1 model=sg13_lv_nmos}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 sig_type=std_logic lab=CP}
"""


def _only(instances):
    s = _sizes(nx_p=8, nx_n=2, nmos_w_um=4.0)
    s["instances"] = {k: v for k, v in s["instances"].items() if k in instances}
    return s


def test_rewrites_only_named_attributes():
    out = apply_text(SCH, _only({"Q1", "Q2", "M1"}))
    assert "{name=Q1 model=npn13G2 spiceprefix=X Nx=8}" in out
    assert "{name=Q2 model=npn13G2 spiceprefix=X Nx=2}" in out   # missing attribute added
    assert "w=4u ng=2 m=1" in out and "l=0.13u" in out           # quoted value replaced
    assert out.splitlines()[0] == SCH.splitlines()[0]
    assert out.splitlines()[-1] == SCH.splitlines()[-1]


def test_unchanged_sizes_leave_text_alone():
    s = _only({"Q1"})
    s["nx_p"] = 4
    assert apply_text(SCH, s) == SCH


def test_instance_not_in_schematic_refused():
    with pytest.raises(SystemExit, match="not found in the schematic: C1"):
        apply_text(SCH, _only({"Q1", "C1"}))


def test_device_other_than_symbol_refused():
    s = _only({"Q1", "M1"})
    s["instances"]["M1"] = {"device": "rppd", "w": "res_w_um", "l": "res_l_um"}
    with pytest.raises(SystemExit, match="M1 is rppd in the sizing file but "
                       "sg13g2_pr/sg13_lv_nmos.sym in the schematic"):
        apply_text(SCH, s)


def test_device_entry_not_written():
    assert "device=" not in apply_text(SCH, _only({"Q1", "Q2", "M1"}))


def test_unclosed_block_refused():
    with pytest.raises(SystemExit, match="not closed"):
        apply_text(SCH.replace("Nx=4}", "Nx=4"), _only({"Q2"}))


def test_netlist_follows_a_changed_size(tmp_path):
    # One size changed in a copy of the sizing file (the cascode width, and the RFN side's
    # Nx): the make target writes them into a copy of the schematic and xschem's netlist
    # carries them; the committed schematic and netlist stay as they are.
    assert shutil.which("xschem"), "xschem not found on PATH"
    text = SIZING.read_text()
    text, n1 = re.subn(r"^nmos_w_um = .*$", "nmos_w_um = 4.0", text, flags=re.M)
    text, n2 = re.subn(r"^nx_n = .*$", "nx_n = 1", text, flags=re.M)
    assert n1 == n2 == 1
    sizing = tmp_path / "input_stage.toml"
    sizing.write_text(text)
    tomllib.loads(text)
    before = (ROOT / "xschem" / "input_stage.sch").read_text()
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home))
    res = subprocess.run(
        ["make", "netlists", f"PYTHON={sys.executable}", f"SIZING_input_stage={sizing}",
         f"SCH={tmp_path / 'xschem'}", f"CELLS={tmp_path / 'cells'}", f"LOG={tmp_path / 'log'}"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stdout + res.stderr
    net = (tmp_path / "cells" / "input_stage.spice").read_text()
    assert re.search(r"^XM1 .*\bw=4u\b", net, re.M), net
    assert re.search(r"^XM2 .*\bw=4u\b", net, re.M), net
    assert re.search(r"^XQ1 .*\bNx=4\b", net, re.M), net
    assert re.search(r"^XQ2 .*\bNx=1\b", net, re.M), net
    assert net.splitlines()[0] == f"** sch_path: {tmp_path / 'xschem' / 'input_stage.sch'}"
    params = (tmp_path / "cells" / "input_stage_params.spice").read_text()
    assert ".param input_stage_nmos_w_um = 4\n" in params
    assert ".param input_stage_nx_n = 1\n" in params
    assert (ROOT / "xschem" / "input_stage.sch").read_text() == before


def test_committed_netlist_matches_sizing():
    # The committed netlist was made from the committed sizing file (make netlists).
    s = load_sizes(SIZING)
    net = (ROOT / "cells" / "input_stage.spice").read_text()
    assert re.search(rf"^XQ1 .*\bNx={s['nx_p']}\b", net, re.M)
    assert re.search(rf"^XQ2 .*\bNx={s['nx_n']}\b", net, re.M)
    assert re.search(rf"^XM1 .*\bw={s['nmos_w_um']:g}u\b.*\bng={s['nmos_ng']}\b", net, re.M)
