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
from dibas.sizing import load_sizes, params_text, spice_value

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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1" lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {sg13g2_pr/inductor3.sym} 0 260 3 0 {name=L1 w=10e-6 s=10e-6 d=222e-6 nr_r=2 m=1 device=inductor3 spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 sig_type=std_logic lab=CP}
"""
RFMODE_FORMAT = ('format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1" '
                 'lvs_format="M@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"')


def _only(instances):
    # every value that the cases below spell out is set here, whatever the sizing file holds
    s = _sizes(nx_p=8, nx_n=2, casc_w_um=4.0, casc_ng=2, ld_w_um=6.0, ld_s_um=2.5,
               ld_d_um=80.0, ld_turns=2)
    s["instances"] = {k: v for k, v in s["instances"].items() if k in instances}
    return s


def test_rewrites_only_named_attributes():
    out = apply_text(SCH, _only({"Q1", "Q2", "M1"}))
    assert "{name=Q1 model=npn13G2 spiceprefix=X Nx=8}" in out
    assert "{name=Q2 model=npn13G2 spiceprefix=X Nx=2}" in out   # missing attribute added
    assert "w=4u ng=2 m=1" in out and "l=0.13u" in out           # quoted value replaced
    assert out.splitlines()[0] == SCH.splitlines()[0]
    assert out.splitlines()[-1] == SCH.splitlines()[-1]


def test_format_attribute_kept_whole():
    # M2's formats hold w=@w and l=@l inside their quotes; only the instance's own w changes.
    out = apply_text(SCH, _only({"M2"}))
    line = next(l for l in out.splitlines() if "name=M2" in l)
    assert line.endswith(f"w=4u ng=2 m=1 model=sg13_lv_nmos {RFMODE_FORMAT}}}")
    assert line.count("w=4u") == 1


def test_coil_sizes_written():
    out = apply_text(SCH, _only({"L1"}))
    assert "{name=L1 w=6u s=2.5u d=80u nr_r=2 m=1 device=inductor3 spiceprefix=X}" in out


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
    # The one device= is L1's own attribute, which the kit's inductor3 format writes as the
    # subcircuit's name.
    out = apply_text(SCH, _only({"Q1", "Q2", "M1", "L1"}))
    assert out.count("device=") == SCH.count("device=") == 1


def test_unclosed_block_refused():
    with pytest.raises(SystemExit, match="not closed"):
        apply_text(SCH.replace("Nx=4}", "Nx=4"), _only({"Q2"}))


def test_netlist_follows_a_changed_size(tmp_path):
    # Sizes changed in a copy of the sizing file (the cascode width, the EN side's Nx, the
    # load coil's inner diameter and C9's width): the make target writes them into a copy of
    # the schematic and xschem's netlist carries them; the committed schematic and netlist
    # stay as they are.
    assert shutil.which("xschem"), "xschem not found on PATH"
    text = SIZING.read_text()
    text, n1 = re.subn(r"^casc_w_um = \S+", "casc_w_um = 4.0", text, flags=re.M)
    text, n2 = re.subn(r"^nx_n = \S+", "nx_n = 1", text, flags=re.M)
    text, n3 = re.subn(r"^la_d_um = \S+", "la_d_um = 120.0", text, flags=re.M)
    text, n4 = re.subn(r"^ce_w_um = \S+", "ce_w_um = 7.5", text, flags=re.M)
    assert n1 == n2 == n3 == n4 == 1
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
    assert re.search(r"^XM1 .*\bw=4u\b.*\brfmode=1$", net, re.M), net
    assert re.search(r"^XM2 .*\bw=4u\b.*\brfmode=1$", net, re.M), net
    assert re.search(r"^XQ1 .*\bNx=4\b", net, re.M), net
    assert re.search(r"^XQ2 .*\bNx=1\b", net, re.M), net
    la = load_sizes(SIZING)
    la_ws = f"w={spice_value('la_w_um', la['la_w_um'])} s={spice_value('la_s_um', la['la_s_um'])}"
    assert re.search(rf"^XL4 OP VDD ON VSS inductor3 {la_ws} d=120u nr_r=2$", net, re.M), net
    assert re.search(r"^XC9 EP EN cap_cmim w=7.5u l=\S+ m=1$", net, re.M), net
    assert net.splitlines()[0] == f"** sch_path: {tmp_path / 'xschem' / 'input_stage.sch'}"
    params = (tmp_path / "cells" / "input_stage_params.spice").read_text()
    assert ".param input_stage_casc_w_um = 4\n" in params
    assert ".param input_stage_nx_n = 1\n" in params
    assert ".param input_stage_la_d_um = 120\n" in params
    assert ".param input_stage_ce_w_um = 7.5\n" in params
    assert (ROOT / "xschem" / "input_stage.sch").read_text() == before


def test_committed_netlist_matches_sizing():
    # The committed netlist and parameters were made from the committed sizing file (make
    # netlists): every sized attribute of every instance, and every .param line.
    s = load_sizes(SIZING)
    net = (ROOT / "cells" / "input_stage.spice").read_text()
    for name, row in s["instances"].items():
        line = re.search(rf"^X{name} .*$", net, re.M)
        assert line, f"X{name} not in cells/input_stage.spice"
        words = line.group(0).split()
        for attr, key in row.items():
            if attr != "device":
                assert f"{attr}={spice_value(key, s[key])}" in words, (name, attr, line.group(0))
    params = (ROOT / "cells" / "input_stage_params.spice").read_text()
    command = "dibas params sizing/input_stage.toml --cell input_stage"
    assert params == params_text(s, "input_stage", command)
