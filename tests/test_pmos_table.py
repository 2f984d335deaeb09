"""pmos tables at tt_27_1v20: the lone-device checks of the nmos, the magnitudes' signs, and
the committed tables read strictly."""

import shutil
from pathlib import Path

import pytest

from dibas import characterise, kit, tables
from dibas.characterise import nmos
from test_nmos_table import (COND, check_gmb, check_node_capacitances, check_rg,
                             check_sid_against_ccvs, check_sid_at_zero_vds, drain_currents, row)

ROOT = Path(__file__).resolve().parent.parent
NUMBERS = nmos.COLUMNS[2:]
# the transcapacitances Cds and Csd may take either sign
POSITIVE = [c for c in nmos.COLUMNS[nmos.COLUMNS.index("id_ua_um"):]
            if c not in ("cds_ff_um", "csd_ff_um")]


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return nmos.characterise_pmos(COND, tmp_path_factory.mktemp("pmos"))


def test_columns_are_the_nmos_tables(table):
    assert all(list(r) == nmos.COLUMNS for r in table)
    assert len(table) == 5 * len(nmos.vgs_grid(COND))


def test_id_against_dc(table, tmp_path):
    (current,) = drain_currents(tmp_path, [(0.5, 0.7, 0)], nmos.PMOS)
    assert current < 0
    assert row(table, vds_v=0.5, vgs_v=0.7)["id_ua_um"] == \
        pytest.approx(-current * 1e6 / nmos.W_UM, rel=1e-3)


def test_magnitudes_positive_in_saturation(table):
    """Every figure but the transcapacitances is positive from VSG 0.4 V up at VSD >= 0.3 V,
    and the current rises with VSG."""
    rows = [r for r in table if r["vds_v"] >= 0.3 and r["vgs_v"] >= 0.4]
    assert rows
    for name in POSITIVE:
        least = min(rows, key=lambda r: r[name])
        assert least[name] > 0, f"{name} {least[name]} at VSD {least['vds_v']}, VSG {least['vgs_v']}"
    for vds in nmos.vds_grid(COND):
        ids = [r["id_ua_um"] for r in table if r["vds_v"] == vds]
        assert all(b > a for a, b in zip(ids, ids[1:])), f"VSD {vds}"


def test_gmb_against_dc_slope_in_vbs(table, tmp_path):
    check_gmb(table, tmp_path, nmos.PMOS, COND.vdd, 0.7)


def test_node_capacitances_against_driven_runs(table, tmp_path):
    check_node_capacitances(table, tmp_path, nmos.PMOS, COND.vdd, 0.7)


@pytest.mark.xfail(strict=True, reason="rg reads 26.6 ohm at VSG = VSD = 1.2 V, tt, 11.8 % "
                   "over the card's 23.8 ohm: the channel's part is about as large as for the "
                   "nmos, on half the gate resistance")
def test_rg_against_the_cards_gate_resistance(table, tmp_path):
    check_rg(table, tmp_path, nmos.PMOS)


def test_sid_against_a_ccvs_run(table, tmp_path):
    check_sid_against_ccvs(table, tmp_path, nmos.PMOS, COND.vdd, 0.7)


def test_sid_at_zero_vds_is_fnto_4ktgds0(tmp_path):
    check_sid_at_zero_vds(tmp_path, nmos.PMOS)


@pytest.mark.parametrize("vgs", [0.5] + [pytest.param(v, marks=pytest.mark.xfail(
    strict=True, reason="the kit's pmos card scales its channel noise by fnto = 1.85, so "
                        "gamma reads 1.65 at VSG 0.7 V and 2.23 at VSG 1.2 V, VSD 1.2 V, tt"))
    for v in (0.7, COND.vdd)])
def test_gamma_in_saturation(table, vgs):
    """gamma within the long-channel 2/3 and the short-channel 1.5 at VSD = vdd."""
    assert 2 / 3 <= row(table, vds_v=COND.vdd, vgs_v=vgs)["gamma"] <= 1.5


def test_committed_tables_read_strictly():
    for c in kit.CONDITIONS:
        rows = tables.read(ROOT / "tables" / "pmos" / f"{c.name}.csv", NUMBERS)
        assert len(rows) == 5 * len(nmos.vgs_grid(c))


@pytest.mark.parametrize("change, said", [
    (lambda t: t + "1,2,3\n", "has 3 fields"),
    (lambda t: t.replace(",sid_a2_hz_um,", ",sid,"), "lacks sid_a2_hz_um"),
    (lambda t: t[:t.rindex(",")] + ",x\n", "gamma is not a number"),
    (lambda t: t[:t.rindex(",")] + ",nan\n", "gamma is not a number"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if ln.startswith("#")), "holds no rows"),
])
def test_garbled_table_fails(tmp_path, change, said):
    name = f"{COND.name}.csv"
    path = tmp_path / name
    path.write_text(change((ROOT / "tables" / "pmos" / name).read_text()))
    with pytest.raises(tables.TableError, match=said):
        tables.read(path, NUMBERS)


def test_missing_table_fails(tmp_path):
    shutil.copytree(ROOT / "tables" / "pmos", tmp_path / "pmos")
    (tmp_path / "pmos" / f"{COND.name}.csv").unlink()
    with pytest.raises(tables.TableError, match="no table"):
        tables.load(tmp_path, "pmos", [COND.name], NUMBERS)


@pytest.mark.parametrize("asked, chosen", [
    (["all"], tuple(characterise.TABLES)),
    (["pmos", "nmos"], ("nmos", "pmos")),
    (["nmos", "pmos"], ("nmos", "pmos")),
])
def test_devices_selected_in_table_order(asked, chosen):
    assert characterise.select(asked) == chosen


def test_unknown_device_fails():
    with pytest.raises(kit.KitError, match="no device table named 'nopmos'"):
        characterise.select(["pmos", "nopmos"])
