"""layout/input_stage.py refuses sizes that its devices cannot take, and missing or garbled input."""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from input_stage import check_sizes, load_sizes  # noqa: E402


def sizes():
    return tomllib.loads((ROOT / "sizing" / "input_stage.toml").read_text())


def test_committed_sizes_pass():
    check_sizes(sizes())


@pytest.mark.parametrize("key,value,says", [
    ("nmos_l_um", 0.12, "below 0.13"),       # just under the shortest sg13_lv_nmos
    ("nmos_w_um", 0.28, "per finger"),       # 0.14 um a finger with ng = 2
    ("nx", 11, "outside 1..10"),             # npn13G2 Nx just past 10
    ("nx", 0, "outside 1..10"),
    ("res_w_um", 0.49, "below 0.5"),         # rppd narrower than its minimum
    ("cap_w_um", 100.5, "outside 1..100"),
    ("cap_l_um", 0.9, "outside 1..100"),
])
def test_size_past_limit_refused(key, value, says):
    s = sizes()
    s[key] = value
    with pytest.raises(SystemExit, match=says):
        check_sizes(s)


def test_size_at_limit_accepted():
    s = sizes()
    s.update(nmos_l_um=0.13, nx=10, res_w_um=0.5, cap_w_um=100.0)
    check_sizes(s)


def test_missing_key_refused():
    s = sizes()
    del s["nmos_ng"]
    with pytest.raises(SystemExit, match="missing key 'nmos_ng'"):
        check_sizes(s)


@pytest.mark.parametrize("value", ["4u", None, float("nan"), True])
def test_garbled_value_refused(value):
    s = sizes()
    s["nx"] = value
    with pytest.raises(SystemExit, match="not a number"):
        check_sizes(s)


def test_garbled_file_refused(tmp_path):
    bad = tmp_path / "sizes.toml"
    bad.write_text("nx = = 4\n")
    with pytest.raises(SystemExit, match="not valid TOML"):
        load_sizes(bad)


def test_missing_file_refused(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        load_sizes(tmp_path / "none.toml")
