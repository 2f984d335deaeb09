"""dibas.sizing refuses sizes that the devices cannot take, stray keys, and missing or garbled
input; the limits follow the instance's device, whatever the key is called."""

import tomllib
from pathlib import Path

import pytest

from dibas.sizing import check_sizes, load_sizes, params_text, spice_value, tcl_dict

ROOT = Path(__file__).resolve().parents[1]

# A cell with other key names than the input stage's, one instance of each device.
OTHER_CELL = """
q_emitters = 2
c_side_um = 10.0
r_width_um = 1.0
r_length_um = 4.0
m_width_um = 1.2
m_length_um = 0.5
m_fingers = 4

[instances]
Q5 = { device = "npn13G2", Nx = "q_emitters" }
C5 = { device = "cap_cmim", w = "c_side_um", l = "c_side_um" }
R5 = { device = "rppd", w = "r_width_um", l = "r_length_um" }
M5 = { device = "sg13_lv_nmos", w = "m_width_um", l = "m_length_um", ng = "m_fingers" }

[bias]
tail_ma = 1.5
"""


def sizes():
    return tomllib.loads((ROOT / "sizing" / "input_stage.toml").read_text())


def other():
    return tomllib.loads(OTHER_CELL)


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


# keys of the sizing file

def test_stray_key_refused():
    s = sizes()
    s["nmos_w2_um"] = 2.0
    with pytest.raises(SystemExit, match="stray key 'nmos_w2_um'"):
        check_sizes(s)


def test_key_dropped_from_every_instance_is_stray():
    s = sizes()
    for name in ("C1", "C2"):
        s["instances"][name]["l"] = "cap_w_um"
    with pytest.raises(SystemExit, match="stray key 'cap_l_um'"):
        check_sizes(s)


def test_unknown_table_refused():
    s = sizes()
    s["layout"] = {"pitch_um": 1.0}
    with pytest.raises(SystemExit, match=r"unknown table \[layout\]"):
        check_sizes(s)


def test_second_cell_with_other_keys_accepted():
    s = check_sizes(other())
    assert tcl_dict(s) == ("dict create q_emitters 2 c_side_um 10 r_width_um 1 r_length_um 4 "
                           "m_width_um 1.2 m_length_um 0.5 m_fingers 4")
    text = params_text(s, "second", "dibas params second.toml --cell second")
    assert ".param second_m_fingers = 4" in text and ".param second_tail_ma = 1.5" in text
    assert "nx_p" not in text


# instances and their devices

def test_instance_without_device_refused():
    s = sizes()
    del s["instances"]["Q1"]["device"]
    with pytest.raises(SystemExit, match=r"instances\.Q1 gives no device"):
        check_sizes(s)


@pytest.mark.parametrize("device", ["npn13G3", 4])
def test_unknown_device_refused(device):
    s = sizes()
    s["instances"]["Q1"]["device"] = device
    with pytest.raises(SystemExit, match=r"instances\.Q1\.device = .* is not one of"):
        check_sizes(s)


def test_attribute_the_device_lacks_refused():
    s = sizes()
    s["instances"]["C1"]["Nx"] = "nx_p"
    with pytest.raises(SystemExit, match="cap_cmim has no sized attribute 'Nx'"):
        check_sizes(s)


def test_instance_without_sizes_refused():
    s = sizes()
    s["instances"]["Q3"] = {"device": "npn13G2"}
    with pytest.raises(SystemExit, match="Q3 takes no size"):
        check_sizes(s)


@pytest.mark.parametrize("attr,key,says", [
    ("w", "nx_p", "takes a length"),          # Nx 4 written as w=4 would be 4 m
    ("ng", "nmos_l_um", "takes a count"),
])
def test_length_and_count_keys_kept_apart(attr, key, says):
    s = sizes()
    s["instances"]["M1"][attr] = key
    with pytest.raises(SystemExit, match=says):
        check_sizes(s)


@pytest.mark.parametrize("drop", ["w", "ng"])
def test_nmos_width_without_fingers_refused(drop):
    s = sizes()
    for name in ("M1", "M2"):
        del s["instances"][name][drop]
    if drop == "ng":
        del s["nmos_ng"]
    else:
        del s["nmos_w_um"]
    with pytest.raises(SystemExit, match="both w and ng"):
        check_sizes(s)


def test_bias_named_like_a_size_refused():
    s = sizes()
    s["bias"]["nx_p"] = 4
    with pytest.raises(SystemExit, match="bias.nx_p has the name of a size key"):
        check_sizes(s)


@pytest.mark.parametrize("value", ["1.05 V", True])
def test_garbled_bias_refused(value):
    s = sizes()
    s["bias"]["cascode_gate_v"] = value
    with pytest.raises(SystemExit, match="not a number"):
        check_sizes(s)


# Each limit just past its edge on the other cell's keys: the limit follows the device.
@pytest.mark.parametrize("key,value,says", [
    ("q_emitters", 11, "npn13G2 Nx of Q5: 'q_emitters' = 11 outside 1..10"),
    ("q_emitters", 0, "outside 1..10"),
    ("q_emitters", 1.5, "whole number"),
    ("c_side_um", 100.01, "cap_cmim w of C5: 'c_side_um' = 100.01 um outside 1..100 um"),
    ("c_side_um", 0.99, "outside 1..100"),
    ("r_width_um", 0.499, "rppd w of R5: 'r_width_um' = 0.499 um below 0.5 um"),
    ("r_length_um", 0.0, "rppd l of R5: 'r_length_um' = 0 um must be above 0 um"),
    ("m_length_um", 0.129, "sg13_lv_nmos l of M5: 'm_length_um' = 0.129 um below 0.13 um"),
    ("m_fingers", 0, "sg13_lv_nmos ng of M5: 'm_fingers' = 0 below 1"),
    ("m_fingers", 2.5, "whole number"),
    ("m_width_um", 0.599, "M5: w per finger = 0.1497 um below 0.15 um"),
])
def test_other_cell_past_limit_refused(key, value, says):
    s = other()
    s[key] = value
    with pytest.raises(SystemExit, match=says.replace(".", r"\.")):
        check_sizes(s)


@pytest.mark.parametrize("key,value", [
    ("q_emitters", 10), ("q_emitters", 1), ("c_side_um", 100.0), ("c_side_um", 1.0),
    ("r_width_um", 0.5), ("r_length_um", 0.01), ("m_length_um", 0.13), ("m_fingers", 1),
    ("m_width_um", 0.6),
])
def test_other_cell_at_limit_accepted(key, value):
    s = other()
    s[key] = value
    check_sizes(s)


@pytest.mark.parametrize("path", sorted((ROOT / "tests" / "cases").glob("input_*.toml")),
                         ids=lambda p: p.name)
def test_every_case_sizing_file_loads(path):
    # The second sizes and the copy cell are read only by runs outside pytest; a change of
    # the sizing form must not leave them unreadable.
    assert load_sizes(path).get("bias"), f"{path.name} has no [bias] for the benches"
