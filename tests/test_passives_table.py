"""passives table at tt_27_1v20: rppd, rsil and cap_cmim against the kit's nominal figures."""

import pytest

from dibas import kit
from dibas.characterise import passives

COND = kit.CORNERS["tt"]

# The kit's typical figures: rsh_rppd and rsh_rsil of res_typ in cornerRES.lib and cap_carea of
# cap_typ in cornerCAP.lib; the SG13G2 process specification (Rev. 1.2, sections 2.7, 2.8 and
# 2.12) gives the same targets: 260 and 7 ohm/sq and 1.5 fF/um^2.
RPPD_OHM_SQ = 260.0
RSIL_OHM_SQ = 7.0
CMIM_FF_UM2 = 1.5


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return passives.characterise(COND, tmp_path_factory.mktemp("passives"))


def test_one_row_in_column_order(table):
    assert len(table) == 1 and list(table[0]) == passives.COLUMNS
    assert table[0]["condition"] == COND.name


def test_sheet_resistance_against_kit(table):
    assert table[0]["rppd_ohm_sq"] == pytest.approx(RPPD_OHM_SQ, rel=0.02)
    assert table[0]["rsil_ohm_sq"] == pytest.approx(RSIL_OHM_SQ, rel=0.02)


def test_cmim_against_kit(table):
    assert table[0]["cmim_ff_um2"] == pytest.approx(CMIM_FF_UM2, rel=0.05)
