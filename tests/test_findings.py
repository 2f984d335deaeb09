"""DR3 and DR10 from the tables: the cascode's VGS and the input pair's fT, worst picked right."""

import pytest

from dibas import findings, tables


def nmos_table(folder, cond, vdd, fts):
    """A made-up nmos table of one condition: fT rises with VGS at VDS 0.5 V and vdd."""
    rows = []
    for vds in (0.5, vdd):
        for vgs, ft in fts:
            rows.append({"condition": cond, "vds_v": vds, "vgs_v": vgs,
                         "ft_ghz": ft + (10.0 if vds == vdd else 0.0)})
    tables.write(folder / "nmos" / f"{cond}.csv", ["condition", "vds_v", "vgs_v", "ft_ghz"],
                 rows, "test", "test", "test")


def test_cascode_vgs_worst_in_both_orders(tmp_path):
    nmos_table(tmp_path, "tt_27_1v20", 1.2, [(0.6, 20.0), (0.8, 50.0), (1.0, 60.0)])
    nmos_table(tmp_path, "ss_125_1v08", 1.08, [(0.6, 10.0), (0.8, 30.0), (1.0, 44.0)])
    for order in (["tt_27_1v20", "ss_125_1v08"], ["ss_125_1v08", "tt_27_1v20"]):
        at_0v5 = findings.cascode_vgs(tmp_path, order)
        assert at_0v5["tt_27_1v20"] == pytest.approx(0.6 + 0.2 * 28 / 30)
        assert at_0v5["ss_125_1v08"] is None       # 44 GHz at the top: never reached
        at_vdd = findings.cascode_vgs(tmp_path, order, vds=None)
        assert at_vdd["ss_125_1v08"] == pytest.approx(0.8 + 0.2 * 8 / 14)
        name, _ = tables.worst(at_vdd, lambda v: v)
        assert name == "ss_125_1v08"


def test_input_ft_reads_the_current_asked(tmp_path):
    rows = [{"condition": "tt_27_1v20", "nx": 4, "vce_v": vce, "ic_ma": ic, "ft_ghz": ft}
            for vce in (0.5, 1.2) for ic, ft in ((0.2, 50.0), (0.3, 80.0))]
    tables.write(tmp_path / "hbt" / "tt_27_1v20.csv", ["condition", "nx", "vce_v", "ic_ma", "ft_ghz"],
                 rows, "test", "test", "test")
    (ic, ft), = findings.input_ft(tmp_path, ["tt_27_1v20"]).values()
    assert ic == 0.26 and ft == pytest.approx(68.0)
    (ic, ft), = findings.input_ft(tmp_path, ["tt_27_1v20"], ptat=True).values()
    assert ic == pytest.approx(0.26 * 300.15 / 300)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        findings.cascode_vgs(tmp_path, ["tt_27_1v20"])
