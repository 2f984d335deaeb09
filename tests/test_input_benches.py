"""input_sp and input_noise on stand-in cells with known answers: the 290 K referral, and the
worst value of the band picked whichever edge holds it."""

import math

import pytest

from dibas import kit
from test_input_op import ROOT, RunFailed, bench

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
TT_125 = kit.BY_NAME["tt_125_1v20"]

# the branch in the worst-of-band stand-ins: 50 ohm, 1 nH and a capacitor
BRANCH_OHM, BRANCH_H = 50.0, 1e-9
BRANCH_F = {22: 37.4677e-15, 26: 52.3323e-15}       # S11 cases: resonant at the other edge
NOISE_BRANCH_F = {22: 52.3323e-15, 26: 37.4677e-15}  # NF cases: resonant at the worst edge


def standin(name):
    return (CASES / f"input_stage_{name}.spice").read_text()


def branch_ohm(frequency, farad):
    omega = 2 * math.pi * frequency
    return complex(BRANCH_OHM, omega * BRANCH_H - 1 / (omega * farad))


def s11_db(frequency, farad):
    # each side's input is the branch alone, so Sdd11 = (Z - 50) / (Z + 50)
    z = branch_ohm(frequency, farad)
    return 20 * math.log10(abs((z - 50) / (z + 50)))


def nf_db(frequency, farad, kelvin):
    # A shunt branch of resistance R and impedance Z beside a 50 ohm source at the same
    # temperature: F_sim = 1 + 50 R / |Z|^2, then referred to 290 K.
    z = branch_ohm(frequency, farad)
    f_sim = 1 + 50 * BRANCH_OHM / abs(z) ** 2
    return 10 * math.log10(1 + (f_sim - 1) * kelvin / 290)


@pytest.mark.parametrize("condition,expected", [(kit.CORNERS["tt"], 6.13), (TT_125, 7.09)],
                         ids=["27C", "125C"])
def test_pad_reads_its_loss_at_290k(tmp_path, condition, expected):
    figures = bench(tmp_path, "pad", "input_noise", cell=standin("pad"), condition=condition)
    assert figures["nf_db"] == pytest.approx(expected, abs=0.02), figures
    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.02), figures


def test_pad_hand_value():
    # 6.02 dB of loss is F_sim = 4 at any temperature; referred to 290 K at 27 and 125 C
    for celsius, expected in ((27, 6.13), (125, 7.09)):
        kelvin = celsius + 273.15
        assert 10 * math.log10(1 + 3 * kelvin / 290) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("condition", [kit.CORNERS["tt"], TT_125], ids=["27C", "125C"])
def test_bare_source_reads_zero(tmp_path, condition):
    figures = bench(tmp_path, "wires", "input_noise", cell=standin("wires"), condition=condition)
    assert figures["nf_db"] == pytest.approx(0, abs=0.02), figures
    assert figures["nf_max_db"] == pytest.approx(0, abs=0.02), figures


def test_wires_gain_is_the_stand_in_load(tmp_path):
    # With wires for the cell, each output is the source's 50 ohm into the stand-in load.
    figures = bench(tmp_path, "wires", "input_sp", cell=standin("wires"))
    text = (ROOT / "cells" / "input_stage_params.spice").read_text()
    values = dict(line.split()[1:4:2] for line in text.splitlines()
                  if line.startswith(".param"))
    load_ohm = float(values["input_stage_standin_r_ohm"])
    load_farad = float(values["input_stage_standin_c_ff"]) * 1e-15
    omega = 2 * math.pi * 24e9
    load = 1 / (1 / load_ohm + 1j * omega * load_farad)
    divider = load / (load + 50)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(divider)), abs=0.01)
    reflection = (load - 50) / (load + 50)
    assert figures["s11_24_db"] == pytest.approx(20 * math.log10(abs(reflection)), abs=0.01)


@pytest.mark.parametrize("edge", [22, 26])
def test_s11_worst_of_band(tmp_path, edge):
    figures = bench(tmp_path, f"s11_{edge}", "input_sp", cell=standin(f"s11_worst_{edge}"))
    farad = BRANCH_F[edge]
    worst = s11_db(edge * 1e9, farad)
    assert figures["s11_max_db"] == pytest.approx(worst, abs=0.01), figures
    assert figures["s11_24_db"] == pytest.approx(s11_db(24e9, farad), abs=0.01), figures
    other = 48 - edge
    assert worst > s11_db(other * 1e9, farad) + 1.0
    assert worst > s11_db(24e9, farad) + 1.0


@pytest.mark.parametrize("edge", [22, 26])
def test_nf_worst_of_band(tmp_path, edge):
    figures = bench(tmp_path, f"nf_{edge}", "input_noise", cell=standin(f"nf_worst_{edge}"))
    farad = NOISE_BRANCH_F[edge]
    kelvin = kit.CORNERS["tt"].temp + 273.15
    worst = nf_db(edge * 1e9, farad, kelvin)
    assert figures["nf_max_db"] == pytest.approx(worst, abs=0.01), figures
    assert figures["nf_db"] == pytest.approx(nf_db(24e9, farad, kelvin), abs=0.01), figures
    other = 48 - edge
    assert worst > nf_db(other * 1e9, farad, kelvin) + 0.3
    assert worst > nf_db(24e9, farad, kelvin) + 0.3


def _sweep_without_24ghz(body):
    changed = body.replace("lin 41 22e9 26e9", "lin 40 22e9 26e9")
    assert changed != body
    return changed


@pytest.mark.parametrize("deck", ["input_sp", "input_noise"])
def test_band_without_24ghz_fails(tmp_path, deck):
    with pytest.raises(RunFailed):
        bench(tmp_path, "bench", deck, cell=standin("wires"), edit=_sweep_without_24ghz)


def test_stand_ins_are_the_cells_shape():
    # Each stand-in takes the cell's place by name and port order.
    ports = None
    for line in (ROOT / "cells" / "input_stage.spice").read_text().splitlines():
        if line.lower().startswith(".subckt input_stage "):
            ports = line.split()[2:]
    assert ports == ["EP", "EN", "OP", "ON", "VB", "VG", "VDD", "VSS"]
    for path in sorted(CASES.glob("input_stage_*.spice")):
        heads = [line.split() for line in path.read_text().splitlines()
                 if line.lower().startswith(".subckt")]
        assert heads == [[".subckt", "input_stage", *ports]], path.name


def test_s11_hand_value_is_a_reflection():
    # a branch of exactly 50 ohm at resonance reflects nothing
    resonance = 1 / (2 * math.pi * math.sqrt(BRANCH_H * BRANCH_F[22]))
    assert resonance == pytest.approx(26e9, rel=1e-4)
    z = branch_ohm(resonance, BRANCH_F[22])
    assert abs((z - 50) / (z + 50)) < 1e-3
