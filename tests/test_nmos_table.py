"""nmos tables at tt_27_1v20: each column against a separate run of a lone device, the model's
own figures or its own rows. The lone-device checks take the device kind, and
tests/test_pmos_table.py runs them on the pmos."""

import math

import numpy as np
import pytest

from dibas import kit, spice
from dibas.characterise import nmos

COND = kit.CORNERS["tt"]
FOUR_KT = 4 * nmos.K_B * (COND.temp + 273.15)
# the kit's thermal-noise factor fnto of each RF card (sg13g2_moslv_parm.lib)
FNTO = {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": 1.85}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return nmos.characterise(COND, tmp_path_factory.mktemp("nmos"))


@pytest.fixture(scope="module")
def switch(tmp_path_factory):
    return nmos.characterise_switch(COND, tmp_path_factory.mktemp("switch"))


def row(rows, **at):
    found = [r for r in rows if all(abs(r[k] - v) < 1e-9 for k, v in at.items())]
    assert len(found) == 1, f"{len(found)} rows at {at}"
    return found[0]


def lone(folder, kind, vds, vgs, vbs=0.0, ac="", control=(), extra=()):
    """One device at (vds, vgs) magnitudes, bulk at vbs (signed, against the source), each
    terminal on its own source; `ac` names the terminal driven (g, d, s, b) and `extra`
    holds further element lines."""
    s = kind.sign
    dc = {"g": s * vgs, "d": s * vds, "s": 0.0, "b": vbs}
    lines = [f"lone {kind.model}"] + kit.lib_lines(COND)
    lines += [f"V{n.upper()} {n} 0 dc {dc[n]:.6g} ac {1 if n == ac else 0}" for n in "gdsb"]
    lines += [*extra, f"XM d g s b {kind.device}", ".control", "set num_threads=1", *control,
              "quit", ".endc", ".end"]
    deck = spice.write_deck(folder, "lone", "\n".join(lines))
    return deck, spice.run(deck)


def drain_currents(folder, bias, kind=nmos.NMOS):
    """The current into the drain (A) of a lone device at each (vds, vgs, vbs) in `bias`."""
    out = []
    for k, (vds, vgs, vbs) in enumerate(bias):
        deck, _ = lone(folder / f"dc{k}", kind, vds, vgs, vbs,
                       control=["op", "write op.raw all"])
        out.append(-float(spice.read_raw(deck.parent / "op.raw")["i(vd)"][0].real))
    return out


def y_column(folder, kind, vds, vgs, driven):
    """[{terminal: y (S)} at 1 MHz and at 24 GHz] of a lone device with `driven` on the AC
    source."""
    freqs = [nmos.F_LOW, (nmos.F_LOW + nmos.F_RF) / 2, nmos.F_RF]
    deck, _ = lone(folder, kind, vds, vgs, ac=driven, control=[
        f"ac lin 3 {freqs[0]:g} {freqs[-1]:g}", "write ac.raw all"])
    raw = spice.read_raw(deck.parent / "ac.raw")
    assert np.allclose(np.real(raw["frequency"]), freqs)
    return [{n: complex(-raw[f"i(v{n})"][k]) for n in "gdsb"} for k in (0, 2)]


def check_gmb(table, folder, kind, vds, vgs):
    dv = 1e-3
    lo, hi = drain_currents(folder, [(vds, vgs, -dv), (vds, vgs, dv)], kind)
    gmb = (hi - lo) / (2 * dv)
    assert row(table, vds_v=vds, vgs_v=vgs)["gmb_ms"] == pytest.approx(gmb * 1e3, rel=0.03)


def check_node_capacitances(table, folder, kind, vds, vgs):
    """The source's and the drain's own capacitance at 1 MHz and 24 GHz, each from a lone run
    that drives that terminal alone, against the table: at 1 MHz the sum of its column."""
    got = row(table, vds_v=vds, vgs_v=vgs)
    per_um = [1e15 / (2 * math.pi * f * nmos.W_UM) for f in (nmos.F_LOW, nmos.F_RF)]
    (s_low, s_rf), (d_low, d_rf) = (y_column(folder / n, kind, vds, vgs, n) for n in "sd")
    assert got["cgs_ff_um"] + got["csb_ff_um"] + got["cds_ff_um"] == \
        pytest.approx(s_low["s"].imag * per_um[0], rel=0.01)
    assert got["cgd_ff_um"] + got["cdb_ff_um"] + got["csd_ff_um"] == \
        pytest.approx(d_low["d"].imag * per_um[0], rel=0.01)
    assert got["css24_ff_um"] == pytest.approx(s_rf["s"].imag * per_um[1], rel=0.01)
    assert got["cdd24_ff_um"] == pytest.approx(d_rf["d"].imag * per_um[1], rel=0.01)


def check_rg(table, folder, kind):
    """Re(1 / y11) at 24 GHz in strong inversion against the card's own series gate
    resistance: it may only exceed it, by the channel's part, within 10 %."""
    got = row(table, vds_v=COND.vdd, vgs_v=COND.vdd)["rg_ohm"]
    _, said = lone(folder, kind, COND.vdd, COND.vdd,
                   control=["op", f"let rg = @n.xm.n{kind.model}[rg]", "print rg"])
    model = dict(said)["rg"]
    assert model <= got <= 1.1 * model


def check_sid_against_ccvs(table, folder, kind, vds, vgs):
    """The drain's short-circuit noise through a 1 ohm CCVS, one lone device, one noise
    analysis: the table's summing of many copies must give the same."""
    deck, _ = lone(folder, kind, vds, vgs, ac="g", extra=["HOUT out 0 VD 1"], control=[
        f"noise v(out) VG lin 1 {nmos.F_RF:g} {nmos.F_RF:g}", "write noise.raw all"])
    s = abs(spice.read_raw(deck.parent / "noise.raw")["onoise_spectrum"][0]) ** 2
    assert row(table, vds_v=vds, vgs_v=vgs)["sid_a2_hz_um"] * nmos.W_UM == \
        pytest.approx(s, rel=0.005)


def check_sid_at_zero_vds(folder, kind):
    """At VDS = 0 the drain's noise is the kit's fnto x 4 k T gds0, within 10 % (the gate
    resistance and substrate network add a few percent at 24 GHz)."""
    points = [(0.0, 0.7), (0.0, COND.vdd)]
    deck, res = nmos.run_points(COND, folder, points, kind=kind)
    for (_, vgs), r in zip(points, res):
        assert r["s_d"] == pytest.approx(FNTO[kind.model] * FOUR_KT * r["y_dd"].real, rel=0.1), \
            f"VGS {vgs}"


# ---- nmos ----------------------------------------------------------------------------------

def test_columns_and_grid(table, switch):
    assert all(list(r) == nmos.COLUMNS for r in table)
    assert all(list(r) == nmos.SWITCH_COLUMNS for r in switch)
    vgs = nmos.vgs_grid(COND)
    assert vgs[0] == 0 and vgs[-1] == COND.vdd and len(vgs) == 49
    assert len(table) == 5 * len(vgs) and len(switch) == len(vgs)


def test_gm_id_against_dc_difference(table, tmp_path):
    vds, vgs, dv = 0.5, 0.6, 1e-3
    lo, mid, hi = drain_currents(tmp_path, [(vds, vgs - dv, 0), (vds, vgs, 0), (vds, vgs + dv, 0)])
    gm_id = (hi - lo) / (2 * dv) / mid
    got = row(table, vds_v=vds, vgs_v=vgs)
    assert got["gm_id"] == pytest.approx(gm_id, rel=0.03)
    assert got["id_ua_um"] == pytest.approx(mid * 1e6 / nmos.W_UM, rel=1e-3)


def test_ron_against_dc(switch, tmp_path):
    vds = 1e-3
    (ids,) = drain_currents(tmp_path, [(vds, COND.vdd, 0)])
    got = row(switch, vgs_v=COND.vdd)
    assert got["ron_ohm_um"] == pytest.approx(vds / ids * nmos.W_UM, rel=0.03)


def test_ft_against_gm_over_cgg(table):
    # f |h21| at 10 GHz holds the gate resistance and Cgd's feedthrough (y21 = gm - jw Cgd),
    # which gm / (2 pi Cgg) leaves out: 15 % covers them where fT is well above 10 GHz.
    for vgs in (0.6, COND.vdd):
        got = row(table, vds_v=0.5, vgs_v=vgs)
        quasi_static = got["gm_ms"] * 1e-3 / (2 * math.pi * got["cgg_ff_um"] * 1e-15 * nmos.W_UM)
        assert got["ft_ghz"] * 1e9 == pytest.approx(quasi_static, rel=0.15)


def test_gmb_against_dc_slope_in_vbs(table, tmp_path):
    check_gmb(table, tmp_path, nmos.NMOS, COND.vdd, 0.7)


def test_node_capacitances_against_driven_runs(table, tmp_path):
    check_node_capacitances(table, tmp_path, nmos.NMOS, COND.vdd, 0.7)


def test_rg_against_the_cards_gate_resistance(table, tmp_path):
    check_rg(table, tmp_path, nmos.NMOS)


def test_sid_against_a_ccvs_run(table, tmp_path):
    check_sid_against_ccvs(table, tmp_path, nmos.NMOS, COND.vdd, 0.7)


def test_sid_at_zero_vds_is_4ktgds0(tmp_path):
    check_sid_at_zero_vds(tmp_path, nmos.NMOS)


@pytest.mark.parametrize("vgs", [0.5, 0.7, pytest.param(COND.vdd, marks=pytest.mark.xfail(
    strict=True, reason="gamma reads 1.85 at VGS = VDS = 1.2 V, tt: the gate resistance's "
                        "noise is a quarter of sid there, and the table's gamma holds it"))])
def test_gamma_in_saturation(table, vgs):
    """gamma within the long-channel 2/3 and the short-channel 1.5 at VDS = vdd."""
    assert 2 / 3 <= row(table, vds_v=COND.vdd, vgs_v=vgs)["gamma"] <= 1.5


def test_new_columns_positive_in_strong_inversion(table):
    rows = [r for r in table if r["vgs_v"] >= 0.5]
    for name in ("gmb_ms", "cgs_ff_um", "csb_ff_um", "cdb_ff_um", "csd_ff_um", "rg_ohm",
                 "sid_a2_hz_um", "gamma"):
        assert min(r[name] for r in rows) > 0, name


def test_sid_noise_summary_missing_fails():
    with pytest.raises(spice.SpiceError, match="no onoise_n.xma1.nsg13_lv_nmos"):
        nmos.drain_noise({"onoise_n.xma0.nsg13_lv_nmos": np.array([1e-12])}, nmos.NMOS, 2,
                         "deck.sp")


def test_sweep_that_misses_a_frequency_fails():
    with pytest.raises(spice.SpiceError, match="where"):
        nmos._frequencies({"frequency": np.array([1e10, 1.7e10])}, [1e10, 1.7e10, 2.4e10],
                          "deck.sp")
