"""DIBAS's input stage: the nodal solver against hand values, the sizing rules just past each
limit, the worst of a band in both orders, broken tables, and the predicted gain against a
hand calculation of the stage."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dibas import kit
from dibas.coils import tapped
from dibas.coils.spiral import TappedSpiral
from dibas.stage import input as stage
from dibas.stage import network as net
from dibas.stage import parts
from dibas.stage import size as sizing

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "input_stage.toml"
K_B = 1.380649e-23


@pytest.fixture(scope="module")
def sizes():
    return stage.Sizes.load_file(SIZING)


# ---- the solver ---------------------------------------------------------------------------

def pad_network(f, temp_k):
    """A matched 6.02 dB T pad per side (16.67 / 66.67 ohm) between a 50 ohm source and a
    noiseless 50 ohm load."""
    n = net.Network(f)
    for side in ("p", "n"):
        n.admittance(f"in{side}", "0", 1 / 50)
        n.resistor(f"in{side}", f"mid{side}", 50 / 3, temp_k)
        n.resistor(f"mid{side}", "0", 200 / 3, temp_k)
        n.resistor(f"mid{side}", f"out{side}", 50 / 3, temp_k)
        n.admittance(f"out{side}", "0", 1 / 50)
    return n


@pytest.mark.parametrize("temp_c, want_db", [(27, 6.13), (125, 7.09)])
def test_pad_noise_referred_to_290k(temp_c, want_db):
    n = pad_network(24e9, temp_c + 273.15)
    dut, _ = n.output_noise("outp", "outn")
    v, w = n.solve({"inp": 1.0}), n.solve({"inn": 1.0})
    source = 4 * K_B * 290 / 50 * (abs(v("outp") - v("outn")) ** 2 + abs(w("outp") - w("outn")) ** 2)
    assert net.db10(1 + dut / source) == pytest.approx(want_db, abs=0.01)
    # the pad's loss
    g = n.solve({"inp": 0.5 / 50, "inn": -0.5 / 50})
    assert net.db20(g("outp") - g("outn")) == pytest.approx(-12.04, abs=0.01)


def test_passive_matrix_noise_is_4ktr():
    """A coil stamped as a passive matrix has, at its port, the noise of its real part."""
    coil = tapped.coil(TappedSpiral(6.0, 2.5, 60.0, 2))
    n = net.Network(24e9)
    y = coil._y_nodes(24e9, 1.0)
    n.matrix(["a", "b", "0"], y, 300.0)
    total, _ = n.output_noise("a", "b")
    z = n.solve({"a": 1.0, "b": -1.0})
    zd = z("a") - z("b")
    assert total == pytest.approx(4 * K_B * 300.0 * zd.real, rel=1e-9)


def test_vccs_sense():
    """gm from in to out: a current g v(in) leaves out_p, so out_p's voltage falls."""
    n = net.Network(1e6)
    n.resistor("in", "0", 1.0)
    n.resistor("out", "0", 100.0)
    n.vccs("out", "0", "in", "0", 0.01)
    v = n.solve({"in": 1.0})
    assert v("out").real == pytest.approx(-1.0)


def test_s_dd11_of_matched_and_open():
    z_matched = np.array([[50.0, 0], [0, 50.0]])
    assert abs(net.s_dd11(z_matched)) < 1e-12
    z_open = np.array([[1e12, 0], [0, 1e12]])
    assert abs(net.s_dd11(z_open)) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("values, index", [([-12.0, -9.0], 1), ([-9.0, -12.0], 0)])
def test_worst_of_band_both_orders(values, index):
    assert net.worst(values) == (index, -9.0)
    assert net.worst([-v for v in values], larger_is_worse=False) == (index, 9.0)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        net.worst([])


# ---- the sizing rules, just past each limit ----------------------------------------------

def test_cascode_ft_just_past(sizes):
    """The chosen width holds fT at every condition; 3 % wider it is refused by name."""
    sizing.check_cascode(sizes)
    w = sizes["casc_w_um"] * 1.03
    wider = sizes.changed({"casc_w_um": round(w, 2)})
    with pytest.raises(sizing.Refused, match=r"cascode fT [\d.]+ GHz at \w+ under 48 GHz"):
        sizing.check_cascode(wider)


def test_headroom_just_past(sizes):
    b = stage.solve_bias(sizes, kit.CORNERS["slow_hot"])
    assert sizing.headroom_refusal(b, "slow_hot") is None

    def with_margin(margin):
        m = b.casc_p
        vds = m.vdsat_v + margin
        return stage.Bias(**{**b.__dict__, "casc_p": parts.Mos(**{**m.__dict__, "vds_v": vds})})
    assert sizing.headroom_refusal(with_margin(0.101), "slow_hot") is None
    assert "VDS - VDSsat 0.099 V at slow_hot under 0.1 V" in sizing.headroom_refusal(
        with_margin(0.099), "slow_hot")

    def with_vbc(vbc):
        side = stage.Side(**{**b.n.__dict__, "vbc_v": vbc})
        return stage.Bias(**{**b.__dict__, "n": side})
    assert sizing.headroom_refusal(with_vbc(-0.001), "slow_cold") is None
    assert "VBC +0.001 V at slow_cold" in sizing.headroom_refusal(with_vbc(0.001), "slow_cold")


def test_self_resonance_just_past():
    """A coil whose SRF is just over 30 GHz passes the tank rule, one just under is refused."""
    found = {}
    for d in range(60, 151, 1):
        c = tapped.coil(TappedSpiral(4.0, 3.0, float(d), 2))
        found[d] = c.srf_ghz("diff")
    passing = max(d for d, f in found.items() if f >= 30.0)
    sizing.check_srf(tapped.coil(TappedSpiral(4.0, 3.0, float(passing), 2)), 1.25, "fold")
    with pytest.raises(sizing.Refused, match=r"fold: self-resonance [\d.]+ GHz under 1.25 x 24"):
        sizing.check_srf(tapped.coil(TappedSpiral(4.0, 3.0, float(passing + 1), 2)), 1.25,
                         "fold")


# ---- broken inputs ----------------------------------------------------------------------

def test_missing_table_fails(sizes, tmp_path):
    with pytest.raises(SystemExit, match="no table"):
        stage.predict(sizes, kit.CORNERS["tt"], str(tmp_path))


def test_garbled_table_fails(sizes, tmp_path):
    for d in ("hbt", "nmos", "passives"):
        shutil.copytree(ROOT / "tables" / d, tmp_path / d)
    path = tmp_path / "hbt" / "tt_27_1v20.csv"
    lines = path.read_text().splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.startswith("condition"))
    fields = lines[head + 5].split(",")
    fields[lines[head].split(",").index("gm_ms")] = "abc"
    lines[head + 5] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(parts.PartError, match=r"row \d+: gm_ms is not a number"):
        stage.predict(sizes, kit.CORNERS["tt"], str(tmp_path))


def test_table_without_a_column_fails(sizes, tmp_path):
    for d in ("hbt", "nmos", "passives"):
        shutil.copytree(ROOT / "tables" / d, tmp_path / d)
    path = tmp_path / "nmos" / "tt_27_1v20.csv"
    path.write_text(path.read_text().replace("gamma", "gama"))
    with pytest.raises(parts.PartError, match="lacks gamma"):
        stage.predict(sizes, kit.CORNERS["tt"], str(tmp_path))


def run_dibas(*args):
    return subprocess.run([sys.executable, "-m", "dibas", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_unknown_kit_fails():
    r = run_dibas("predict", "--stage", "input", "--corner", "tt", "--kit", "nokit")
    assert r.returncode != 0
    assert "kit 'nokit'" in r.stderr


def test_unknown_corner_fails():
    r = run_dibas("predict", "--stage", "input", "--corner", "warm")
    assert r.returncode != 0
    assert "no corner or condition named 'warm'" in r.stderr


def test_predict_prints_every_figure():
    r = run_dibas("predict", "--stage", "input", "--corner", "ss_125_1v08")
    assert r.returncode == 0, r.stderr
    names = [ln.split(" = ")[0] for ln in r.stdout.splitlines()]
    for name in ("gain_db", "nf_db", "nf_max_db", "s11_max_db", "s11_24_db", "ic_p_ma",
                 "ic_n_ma", "id_casc_ma", "vce_min_v", "vbc_max_v", "vds_margin_min_v"):
        assert name in names


# ---- the prediction against a hand calculation -----------------------------------------------

def test_gain_against_hand_calculation(sizes):
    """Matched input (2 gm Z0 = 1): each emitter takes 0.5 V / 100 ohm of a 1 V differential
    EMF; alpha = 1 / |1 + j f / fT| of it reaches the collector; the fold node shares it
    between its tanks' Rp = 1 / Re(Y) and the cascode's 1 / (gm + gmb); the drain current
    develops each side's voltage on La's Rp against the stand-in. Within 3 dB, which a factor
    of 2 (6 dB) would break."""
    st = stage.Stage(sizes, kit.CORNERS["tt"])
    b = st.bias
    alpha = 1 / abs(1 + 1j * 24 / b.p.hbt.ft_ghz)
    rp = lambda c: 1 / sizing.coil_y_side(c, st.k).real
    rp_fold = 1 / (1 / rp(st.coils["lfc"]) + 1 / rp(st.coils["lfs"]))
    r_in = 1 / ((b.casc_p.gm_ms + b.casc_p.gmb_ms) * 1e-3)
    r_load = 1 / (1 / rp(st.coils["la"]) + 1 / sizes.load["standin_r_ohm"])
    hand = 2 * (0.5 / 100) * alpha * rp_fold / (rp_fold + r_in) * r_load
    assert net.db20(st.gain()) == pytest.approx(20 * math.log10(hand), abs=3.0)


def test_s11_against_the_sp_bench_at_tt(tmp_path, sizes):
    """The predicted S11 over the band at tt against input_sp on the committed netlist: within
    1.5 dB at its worst point (a reflection twice as large would read 6 dB off), and at 24 GHz,
    where the match is a deep null and dB says little, within 0.05 in |S11|."""
    sys.path.insert(0, str(ROOT / "tests"))
    from test_input_op import bench
    figures = bench(tmp_path, "sp", deck="input_sp")
    predicted, _ = stage.predict(stage.Sizes.from_params(ROOT / "cells" /
                                                         "input_stage_params.spice"),
                                 kit.CORNERS["tt"])
    assert predicted["s11_max_db"] == pytest.approx(figures["s11_max_db"], abs=1.5)
    magnitude = lambda db: 10 ** (db / 20)
    assert magnitude(predicted["s11_24_db"]) == pytest.approx(magnitude(figures["s11_24_db"]),
                                                              abs=0.05)


def test_params_file_gives_the_sizing(sizes):
    from_params = stage.Sizes.from_params(ROOT / "cells" / "input_stage_params.spice")
    for key, value in sizes.values.items():
        assert from_params[key] == pytest.approx(value)
    assert from_params.bias == pytest.approx(sizes.bias)
    assert from_params.load == pytest.approx(sizes.load)


def test_params_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(stage.StageError, match="no params file"):
        stage.Sizes.from_params(tmp_path / "none.spice")
    text = (ROOT / "cells" / "input_stage_params.spice").read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text(text.replace("input_stage_casc_ng = ", "input_stage_casc_ng = x"))
    with pytest.raises(stage.StageError, match="is not a number"):
        stage.Sizes.from_params(bad)
    short = tmp_path / "short.spice"
    short.write_text("\n".join(ln for ln in text.splitlines() if "standin_r_ohm" not in ln))
    with pytest.raises(stage.StageError, match=r"lacks \[load\] standin_r_ohm"):
        stage.Sizes.from_params(short)


def test_sizing_file_is_what_dibas_size_writes(sizes):
    """The committed sizing file's header names its generator, and its sizes are those that
    the chosen option's report lines give (the two-minute search itself runs in `make sizes`)."""
    text = SIZING.read_text()
    assert text.startswith("# input_stage sizes, written by `dibas size --stage input`")
    assert sizing.sizing_text(sizes, "dibas size --stage input") == text


def test_sizing_file_is_fresh(tmp_path):
    """A fresh `dibas size --stage input` writes the committed sizing file byte for byte (about
    two minutes on one core): the file is generated and committed with its generator."""
    out = tmp_path / "input_stage.toml"
    r = run_dibas("size", "--stage", "input", "--out", str(out))
    assert r.returncode == 0, r.stderr
    assert out.read_text() == SIZING.read_text()
    assert "dibas size: Lfc, Lfs:" in r.stdout and "(chosen)" in r.stdout
