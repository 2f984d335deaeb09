"""nmos tables at tt_27_1v20: gm/ID, Ron and fT against separate DC runs and their own rows."""

import math

import pytest

from dibas import kit, spice
from dibas.characterise import nmos

COND = kit.CORNERS["tt"]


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


def drain_currents(folder, bias):
    """ID (A) of one lone device at each (vds, vgs) in `bias`, from one op run."""
    lines = ["lone sg13_lv_nmos at DC"] + kit.lib_lines(COND)
    for k, (vds, vgs) in enumerate(bias):
        lines += [f"VG{k} g{k} 0 dc {vgs}", f"VD{k} d{k} 0 dc {vds}",
                  f"XM{k} d{k} g{k} 0 0 {nmos.DEVICE}"]
    lines += [".control", "set num_threads=1", "op", "write op.raw all", "quit", ".endc", ".end"]
    deck = spice.write_deck(folder, "dc", "\n".join(lines))
    spice.run(deck)
    op = spice.read_raw(folder / "op.raw")
    return [-float(op[f"i(vd{k})"][0].real) for k in range(len(bias))]


def test_columns_and_grid(table, switch):
    assert all(list(r) == nmos.COLUMNS for r in table)
    assert all(list(r) == nmos.SWITCH_COLUMNS for r in switch)
    vgs = nmos.vgs_grid(COND)
    assert vgs[0] == 0 and vgs[-1] == COND.vdd and len(vgs) == 49
    assert len(table) == 5 * len(vgs) and len(switch) == len(vgs)


def test_gm_id_against_dc_difference(table, tmp_path):
    vds, vgs, dv = 0.5, 0.6, 1e-3
    lo, mid, hi = drain_currents(tmp_path, [(vds, vgs - dv), (vds, vgs), (vds, vgs + dv)])
    gm_id = (hi - lo) / (2 * dv) / mid
    got = row(table, vds_v=vds, vgs_v=vgs)
    assert got["gm_id"] == pytest.approx(gm_id, rel=0.03)
    assert got["id_ua_um"] == pytest.approx(mid * 1e6 / nmos.W_UM, rel=1e-3)


def test_ron_against_dc(switch, tmp_path):
    vds = 1e-3
    (ids,) = drain_currents(tmp_path, [(vds, COND.vdd)])
    got = row(switch, vgs_v=COND.vdd)
    assert got["ron_ohm_um"] == pytest.approx(vds / ids * nmos.W_UM, rel=0.03)


def test_ft_against_gm_over_cgg(table):
    # f |h21| at 10 GHz holds the gate resistance and Cgd's feedthrough (y21 = gm - jw Cgd),
    # which gm / (2 pi Cgg) leaves out: 15 % covers them where fT is well above 10 GHz.
    for vgs in (0.6, COND.vdd):
        got = row(table, vds_v=0.5, vgs_v=vgs)
        quasi_static = got["gm_ms"] * 1e-3 / (2 * math.pi * got["cgg_ff_um"] * 1e-15 * nmos.W_UM)
        assert got["ft_ghz"] * 1e9 == pytest.approx(quasi_static, rel=0.15)
