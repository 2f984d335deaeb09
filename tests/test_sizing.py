"""dibas.sizing refuses sizes that the devices cannot take, and missing or garbled input."""

import tomllib
from pathlib import Path

import pytest

from dibas.sizing import check_sizes, load_sizes, spice_value, tcl_dict

ROOT = Path(__file__).resolve().parents[1]


def sizes():
    return tomllib.loads((ROOT / "sizing" / "input_stage.toml").read_text())


def test_committed_sizes_pass():
    check_sizes(sizes())


@pytest.mark.parametrize("key,value,says", [
    ("nmos_l_um", 0.12, "below 0.13"),       # just under the shortest sg13_lv_nmos
    ("nmos_w_um", 0.28, "per finger"),       # 0.14 um a finger with ng = 2
    ("nx_p", 11, "outside 1..10"),           # npn13G2 Nx just past 10, on either side
    ("nx_n", 0, "outside 1..10"),
    ("nx_n", 2.5, "whole number"),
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
    s.update(nmos_l_um=0.13, nx_p=10, nx_n=1, res_w_um=0.5, cap_w_um=100.0)
    check_sizes(s)


def test_missing_key_refused():
    s = sizes()
    del s["nmos_ng"]
    with pytest.raises(SystemExit, match="missing key 'nmos_ng'"):
        check_sizes(s)


@pytest.mark.parametrize("value", ["4u", None, float("nan"), True])
def test_garbled_value_refused(value):
    s = sizes()
    s["nx_p"] = value
    with pytest.raises(SystemExit, match="not a number"):
        check_sizes(s)


def test_instance_naming_no_size_refused():
    s = sizes()
    s["instances"]["M1"]["w"] = "nmos_width"
    with pytest.raises(SystemExit, match="names no size"):
        check_sizes(s)


def test_missing_instances_refused():
    s = sizes()
    del s["instances"]
    with pytest.raises(SystemExit, match=r"missing table \[instances\]"):
        check_sizes(s)


def test_garbled_file_refused(tmp_path):
    bad = tmp_path / "sizes.toml"
    bad.write_text("nx_p = = 4\n")
    with pytest.raises(SystemExit, match="not valid TOML"):
        load_sizes(bad)


def test_missing_file_refused(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        load_sizes(tmp_path / "none.toml")


def test_values_as_written():
    assert spice_value("nmos_w_um", 2.0) == "2u"
    assert spice_value("nmos_l_um", 0.13) == "0.13u"
    assert spice_value("nx_p", 4) == "4"
    t = tcl_dict(sizes())
    assert t.startswith("dict create ") and " nmos_w_um 2 " in t and " nx_n 4 " in t
