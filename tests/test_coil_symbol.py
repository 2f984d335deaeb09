"""The kit's inductor3 symbol through xschem, the netlist step's m= strip and ngspice."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from dibas import kit, spice
from dibas.coils import tapped
from dibas.coils.spiral import TappedSpiral

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "tests" / "cases" / "coil_bench.sch"
MODELS = ROOT / "models" / "inductors.spice"
COIL = TappedSpiral(6, 2.5, 40, 2)
F = 24e9
DECLARED = ".subckt inductor3 LA LC LB SUB "


def strip(netlist):
    """The netlist step's m= strip, run through xschem/Makefile."""
    return subprocess.run(["make", "-s", "-f", "xschem/Makefile", "strip-m",
                           f"NETLIST={netlist}", "CELL_NAMES=coil_bench"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    """coil_bench.spice as xschem writes it and after the strip."""
    assert shutil.which("xschem"), "xschem not found on PATH"
    rcfile = kit.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"no xschemrc at {rcfile}"
    out = tmp_path_factory.mktemp("netlist")
    home = out / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    res = subprocess.run(
        ["xschem", "--rcfile", str(rcfile), "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-n", "-s", "-q", "-x", "-o", str(out), str(SCHEMATIC)],
        env=env, capture_output=True, text=True, timeout=60)
    netlist = out / "coil_bench.spice"
    assert res.returncode == 0 and netlist.is_file(), res.stdout + res.stderr
    raw = netlist.read_text()
    res = strip(netlist)
    assert res.returncode == 0, res.stdout + res.stderr
    return raw, netlist


def instance(text):
    lines = [line for line in text.splitlines() if line.startswith("XL1 ")]
    assert len(lines) == 1, text
    return lines[0]


def test_the_instance_takes_the_symbols_pin_order_and_no_m(netlisted):
    raw, netlist = netlisted
    assert instance(raw).endswith(" m=1"), raw
    line = instance(netlist.read_text())
    assert line == "XL1 PLUS TAP MINUS VSS inductor3 w=6u s=2.5u d=40u nr_r=2"


@pytest.mark.parametrize("text, want", [
    ("XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2 m=1\n",
     "XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2\n"),
    ("XL2 A B VSS inductor2 M=1 w=10u s=2.5u d=40u nr_r=2\n",
     "XL2 A B VSS inductor2 w=10u s=2.5u d=40u nr_r=2\n"),
    ("XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2\n",
     "XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2\n"),
    ("XC1 A B cap_cmim w=20u l=20u m=1\nXR1 A B VSS rppd w=0.5u l=10u m=2\n",
     "XC1 A B cap_cmim w=20u l=20u m=1\nXR1 A B VSS rppd w=0.5u l=10u m=2\n"),
])
def test_the_strip_drops_m_1_from_our_coils_only(tmp_path, text, want):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    res = strip(netlist)
    assert res.returncode == 0, res.stdout + res.stderr
    assert netlist.read_text() == want


@pytest.mark.parametrize("text", [
    "XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2 m=2\n",
    "XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2 m=1.5\n",
    "XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2 m=1.0\n",
    "XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2 m={1}\n",
    "XL1 A T B VSS inductor3 m=1 w=6u s=2.5u d=40u nr_r=2 m=3\n",
    "XL2 A B VSS inductor2 w=10u s=2.5u d=40u nr_r=2 M=2\n",
    "XL1 A T B VSS inductor3 w=6u s=2.5u d=40u nr_r=2\n+ m=2\n",
], ids=["m2", "m1.5", "m1.0", "m_braced", "m1_then_m3", "inductor2_M2", "continued"])
def test_the_strip_fails_on_any_other_multiplier(tmp_path, text):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(text)
    res = strip(netlist)
    assert res.returncode != 0
    assert "m= other than m=1" in res.stdout + res.stderr


def test_the_strip_fails_without_a_netlist(tmp_path):
    res = strip(tmp_path / "none.spice")
    assert res.returncode != 0


def measure(folder, models, netlist):
    """The coil's inductance from LA against LB with the tap grounded, and from LA against the
    tap with LB open, at 24 GHz, 27 C and the typical resistor section (rs_tm2 11 mohm/sq)."""
    body = [
        "coil_bench from the kit's inductor3 symbol",
        f".include {models}",
        f".include {netlist}",
        f".lib {kit.models_dir() / 'cornerRES.lib'} res_typ",
        ".temp 27",
        "I1 MINUS1 PLUS1 dc 0 ac 1",
        "X1 PLUS1 0 MINUS1 0 coil_bench",
        "I2 0 PLUS2 dc 0 ac 1",
        "X2 PLUS2 0 MINUS2 0 coil_bench",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {F:g} {F:g}",
        f"let l_diff = imag(v(plus1) - v(minus1)) / (2 * pi * {F:g})",
        f"let l_tap = imag(v(plus2)) / (2 * pi * {F:g})",
        "print l_diff l_tap",
        "quit",
        ".endc",
        ".end",
    ]
    return dict(spice.run(spice.write_deck(folder, "coil", "\n".join(body))))


def differential_h():
    """The differential L at 24 GHz of dibas.coils.tapped.coil, its own capacitance in, with
    the tap grounded as the bench drives it."""
    z = tapped.coil(COIL).z_tap_grounded(F)
    return (z[0, 0] + z[1, 1] - 2 * z[0, 1]).imag / (2 * math.pi * F)


def check_differential(out, want):
    assert out["l_diff"] == pytest.approx(want, rel=0.005), \
        f"LA against LB: {out['l_diff'] * 1e12:.1f} pH, the model's pair {want * 1e12:.1f} pH"


def check_tap(out, want):
    ratio = out["l_tap"] / want
    assert 0.2 <= ratio <= 0.45, f"LA against the tap reads {ratio:.3f} of the differential L"


def test_the_checks_just_past_their_limits():
    want = 400e-12
    check_differential({"l_diff": want * 1.0049}, want)
    check_differential({"l_diff": want * 0.9951}, want)
    for off in (1.0051, 0.9949):
        with pytest.raises(AssertionError):
            check_differential({"l_diff": want * off}, want)
    check_tap({"l_tap": want * 0.2001}, want)
    check_tap({"l_tap": want * 0.4499}, want)
    for ratio in (0.1999, 0.4501):
        with pytest.raises(AssertionError):
            check_tap({"l_tap": want * ratio}, want)
    with pytest.raises(KeyError):
        check_tap({"l_diff": want}, want)


def test_the_coil_reads_its_differential_l_and_the_tap_a_third_of_it(tmp_path, netlisted):
    out = measure(tmp_path, MODELS, netlisted[1])
    check_differential(out, differential_h())
    check_tap(out, differential_h())


def test_a_model_declared_la_lb_lc_is_caught(tmp_path, netlisted):
    text = MODELS.read_text()
    assert text.count(DECLARED) == 1, f"{MODELS} declares no `{DECLARED.strip()}`"
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(text.replace(DECLARED, ".subckt inductor3 LA LB LC SUB "))
    out = measure(tmp_path, swapped, netlisted[1])
    want = differential_h()
    assert out["l_tap"] / want == pytest.approx(1.0, abs=0.1)
    with pytest.raises(AssertionError):
        check_tap(out, want)
    with pytest.raises(AssertionError):
        check_differential(out, want)
