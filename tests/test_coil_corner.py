"""The coils' TopMetal2 sheet resistance follows the corner's resistor section, in ngspice and
in kit.rs_tm2."""

from pathlib import Path

import pytest

from dibas import kit, spice
from dibas.kit import Condition

SLOW_HOT = kit.CORNERS["slow_hot"]

# A coil that is only its series R, rs_tm2 x 1000 ohm, so that 1 mA reads rs_tm2 back in volts.
COIL = [f".subckt coil A B {kit.RS_TM2_DEFAULT}", "R1 A B {rs_tm2 * 1000}", ".ends coil"]


@pytest.fixture(autouse=True)
def other_kit_named(monkeypatch):
    # The runner names the kit's models and OSDI files by path, so $PDK must not matter.
    monkeypatch.setenv("PDK", "nokit")


def _read(folder, models, instances):
    """Runs the coil under `models`; instances maps a figure's name to the coil's parameters."""
    body = ["coil sheet resistance against the corner sections"] + models + COIL
    for k, (name, params) in enumerate(instances.items()):
        body += [f"I{k} 0 n{k} 1m", f"X{k} n{k} 0 coil {params}".rstrip()]
    body += [".control", "set num_threads=1", "op"]
    body += [f"echo {name} = $&v(n{k})" for k, name in enumerate(instances)]
    body += ["quit", ".endc", ".end"]
    return dict(spice.run(spice.write_deck(folder, "coil", "\n".join(body))))


def _sections(cond, res=None):
    lines = kit.lib_lines(cond)
    if res:
        swapped = [line.replace(f" {kit.PROCESSES[cond.process]['res']}", f" {res}")
                   for line in lines]
        assert swapped != lines
        lines = swapped
    return lines


# ngspice against the sections

def test_slow_hot_reads_maximum_metal_and_an_instance_overrides_it(tmp_path):
    models = _sections(SLOW_HOT)
    assert not any("rs_tm2" in line or "rsh_rppd" in line for line in models)
    out = _read(tmp_path, models, {"rs_default": "", "rs_given": "rs_tm2=0.02"})
    assert out["rs_default"] == pytest.approx(0.0145)
    assert out["rs_default"] == pytest.approx(kit.rs_tm2(SLOW_HOT))
    assert out["rs_given"] == pytest.approx(0.02)


@pytest.mark.parametrize("corner, expected", [("fast_cold", 0.0075), ("tt", 0.011)])
def test_other_corners_read_their_metal(tmp_path, corner, expected):
    cond = kit.CORNERS[corner]
    out = _read(tmp_path, _sections(cond), {"rs_default": ""})
    assert out["rs_default"] == pytest.approx(expected)
    assert out["rs_default"] == pytest.approx(kit.rs_tm2(cond))


def test_a_crossing_takes_the_resistor_section(tmp_path):
    # slow MOS and HBT sections with best-case passives
    out = _read(tmp_path, _sections(SLOW_HOT, res="res_bcs"), {"rs_default": ""})
    assert out["rs_default"] == pytest.approx(0.0075)


def test_the_mismatch_section_reads_target_metal(tmp_path):
    # signoff's mismatch samples at tt run under res_typ_mismatch
    out = _read(tmp_path, _sections(kit.CORNERS["tt"], res="res_typ_mismatch"),
                {"rs_default": ""})
    assert out["rs_default"] == pytest.approx(0.011)


def test_without_a_resistor_section_the_run_fails(tmp_path):
    models = [line for line in kit.lib_lines(SLOW_HOT) if "cornerRES.lib" not in line]
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        _read(tmp_path, models, {"rs_default": ""})
    assert "Undefined parameter [rsh_rppd]" in (tmp_path / "coil.log").read_text()


@pytest.mark.parametrize("rsh_rppd, expected",
                         [(273.1, 0.0145), (272.9, 0.011), (247.1, 0.011), (246.9, 0.0075)])
def test_just_past_each_threshold(tmp_path, rsh_rppd, expected):
    out = _read(tmp_path, [f".param rsh_rppd={rsh_rppd}"], {"rs_default": ""})
    assert out["rs_default"] == pytest.approx(expected)


# kit.rs_tm2

@pytest.mark.parametrize("process, expected", [("tt", 0.011), ("ss", 0.0145), ("ff", 0.0075)])
def test_rs_tm2_per_process(process, expected):
    found = {kit.rs_tm2(c) for c in kit.CONDITIONS if c.process == process}
    assert found == {expected}


@pytest.mark.parametrize("cond", [Condition("sf", 27, 1.2), "ss", None])
def test_rs_tm2_refuses_what_is_no_known_condition(cond):
    with pytest.raises(kit.KitError, match="no TopMetal2 sheet resistance"):
        kit.rs_tm2(cond)


def test_la_at_slow_hot_reads_slow_metal_from_the_models_default(tmp_path):
    """models/inductors.spice at slow_hot, no rs_tm2 from the bench: the port's R at 24 GHz is
    the model's at 125 C and 14.5 mohm/sq, whose branch R is well above its value with target
    metal; the crossing (slow devices, res_bcs) reads the model's at 7.5 mohm/sq."""
    from dibas.coils import model as ind
    from dibas.coils.spiral import Spiral
    m = ind.model(Spiral(20, 2, 63.81, 1))
    for res, rs in ((None, 0.0145), ("res_bcs", 0.0075)):
        body = ["la at slow_hot", *_sections(SLOW_HOT, res), ".include models/inductors.spice"]
        body = [line.replace(".include models/", f".include {Path.cwd()}/models/")
                for line in body]
        body += ["I0 0 a dc 0 ac 1", "X0 a 0 0 inductor2 w=20u s=2u d=63.81u nr_r=1",
                 ".control", "set num_threads=1", "ac lin 1 24e9 24e9",
                 "let r = real(v(a))", "print r", "quit", ".endc", ".end"]
        out = dict(spice.run(spice.write_deck(tmp_path / (res or "own"), "la", "\n".join(body))))
        assert out["r"] == pytest.approx(m.z_port(24e9, 125, rs).real, rel=1e-3)
    assert m.r_ohm(125, 0.0145) > 1.1 * m.r_ohm(125, 0.011)
