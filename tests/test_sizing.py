"""dibas.sizing refuses sizes that the devices cannot take, stray keys, and missing or garbled
input; the limits follow the instance's device, whatever the key is called."""

import tomllib
from pathlib import Path

import pytest

from dibas import sizing
from dibas.coils import tapped
from dibas.sizing import Limit, check_sizes, load_sizes, params_text, spice_value, tcl_dict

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
coil_width_um = 6.0
coil_space_um = 2.5
coil_inner_um = 40.0
coil_loops = 2

[instances]
Q5 = { device = "npn13G2", Nx = "q_emitters" }
C5 = { device = "cap_cmim", w = "c_side_um", l = "c_side_um" }
R5 = { device = "rppd", w = "r_width_um", l = "r_length_um" }
M5 = { device = "sg13_lv_nmos", w = "m_width_um", l = "m_length_um", ng = "m_fingers" }
L5 = { device = "inductor3", w = "coil_width_um", s = "coil_space_um", d = "coil_inner_um", nr_r = "coil_loops" }

[bias]
tail_ma = 1.5

[load]
sink_r_ohm = 2000
"""


def sizes():
    return tomllib.loads((ROOT / "sizing" / "input_stage.toml").read_text())


def other():
    return tomllib.loads(OTHER_CELL)


def test_committed_sizes_pass():
    check_sizes(sizes())


@pytest.mark.parametrize("key,value,says", [
    ("casc_l_um", 0.12, "below 0.13"),       # just under the shortest sg13_lv_nmos
    ("casc_w_um", 0.28, "per finger"),       # 0.14 um a finger with ng = 2
    ("nx_p", 11, "outside 1..10"),           # npn13G2 Nx just past 10, on either side
    ("nx_n", 0, "outside 1..10"),
    ("nx_n", 2.5, "whole number"),
    ("res_w_um", 0.49, "below 0.5"),         # rppd narrower than its minimum
    ("c1_w_um", 100.5, "outside 1..100"),
    ("cc_l_um", 0.9, "outside 1..100"),
    ("ct_w_um", 0.99, "outside 1..100"),
    ("ce_w_um", 100.01, "outside 1..100"),   # C9 just past either side
    ("ce_l_um", 0.99, "outside 1..100"),
    # each coil just past the centre-tapped model's fitted range
    ("ld_w_um", 2.49, "outside 2.5..14"),
    ("lfc_w_um", 14.01, "outside 2.5..14"),
    ("lfs_s_um", 1.99, "outside 2..8"),
    ("la_s_um", 8.01, "outside 2..8"),
    ("ld_d_um", 0.0, "must be above 0"),
    ("la_d_um", 150.01, "above 150"),
    ("lfc_turns", 1, "outside 2..2"),
    ("lfs_turns", 3, "outside 2..2"),
    ("la_turns", 2.5, "whole number"),
])
def test_size_past_limit_refused(key, value, says):
    s = sizes()
    s[key] = value
    with pytest.raises(SystemExit, match=says):
        check_sizes(s)


def test_size_at_limit_accepted():
    s = sizes()
    s.update(casc_l_um=0.13, nx_p=10, nx_n=1, res_w_um=0.5, c1_w_um=100.0,
             ce_w_um=100.0, ce_l_um=1.0,
             ld_w_um=2.5, lfc_w_um=14.0, lfs_s_um=2.0, la_s_um=8.0, ld_d_um=0.01, la_d_um=150.0)
    check_sizes(s)


def test_missing_key_refused():
    s = sizes()
    del s["casc_ng"]
    with pytest.raises(SystemExit, match="missing key 'casc_ng'"):
        check_sizes(s)


@pytest.mark.parametrize("value", ["4u", None, float("nan"), True])
def test_garbled_value_refused(value):
    s = sizes()
    s["nx_p"] = value
    with pytest.raises(SystemExit, match="not a number"):
        check_sizes(s)


def test_instance_naming_no_size_refused():
    s = sizes()
    s["instances"]["M1"]["w"] = "casc_width"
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
    assert spice_value("casc_w_um", 2.0) == "2u"
    assert spice_value("casc_l_um", 0.13) == "0.13u"
    assert spice_value("ld_d_um", 60.0) == "60u"
    assert spice_value("nx_p", 4) == "4"
    assert spice_value("ld_turns", 2) == "2"
    s = sizes()
    s.update(casc_w_um=2.0, nx_n=4)
    t = tcl_dict(s)
    assert t.startswith("dict create ") and " casc_w_um 2 " in t and " nx_n 4 " in t
    assert "standin" not in t and "ref_ma" not in t


# keys of the sizing file

def test_stray_key_refused():
    s = sizes()
    s["casc_w2_um"] = 2.0
    with pytest.raises(SystemExit, match="stray key 'casc_w2_um'"):
        check_sizes(s)


def test_key_dropped_from_every_instance_is_stray():
    s = sizes()
    for name in ("C1", "C2"):
        s["instances"][name]["l"] = "c1_w_um"
    with pytest.raises(SystemExit, match="stray key 'c1_l_um'"):
        check_sizes(s)


def test_unknown_table_refused():
    s = sizes()
    s["layout"] = {"pitch_um": 1.0}
    with pytest.raises(SystemExit, match=r"unknown table \[layout\]"):
        check_sizes(s)


def test_second_cell_with_other_keys_accepted():
    s = check_sizes(other())
    assert tcl_dict(s) == ("dict create q_emitters 2 c_side_um 10 r_width_um 1 r_length_um 4 "
                           "m_width_um 1.2 m_length_um 0.5 m_fingers 4 coil_width_um 6 "
                           "coil_space_um 2.5 coil_inner_um 40 coil_loops 2")
    text = params_text(s, "second", "dibas params second.toml --cell second")
    assert ".param second_m_fingers = 4" in text and ".param second_tail_ma = 1.5" in text
    assert ".param second_sink_r_ohm = 2000" in text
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
    ("ng", "casc_l_um", "takes a count"),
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
        del s["casc_ng"]
    else:
        del s["casc_w_um"]
    with pytest.raises(SystemExit, match="both w and ng"):
        check_sizes(s)


def test_bias_named_like_a_size_refused():
    s = sizes()
    s["bias"]["nx_p"] = 4
    with pytest.raises(SystemExit, match="bias.nx_p has the name of a size key"):
        check_sizes(s)


@pytest.mark.parametrize("value", ["0.26 mA", True, float("nan")])
def test_garbled_bias_refused(value):
    s = sizes()
    s["bias"]["ref_ma"] = value
    with pytest.raises(SystemExit, match="not a number"):
        check_sizes(s)


# inductor3 instances

@pytest.mark.parametrize("drop", ["w", "s", "d", "nr_r"])
def test_coil_left_partly_unsized_refused(drop):
    # The kit symbol's own values (d 222 um) would stand for the attribute that is not sized.
    s = sizes()
    for name in ("L1",):
        del s["instances"][name][drop]
    key = {"w": "ld_w_um", "s": "ld_s_um", "d": "ld_d_um", "nr_r": "ld_turns"}[drop]
    del s[key]
    with pytest.raises(SystemExit, match=f"L1 must size w, s, d and nr_r \\(missing {drop}\\)"):
        check_sizes(s)


@pytest.mark.parametrize("attr,key,says", [
    ("nr_r", "ld_w_um", "takes a count"),
    ("d", "ld_turns", "takes a length"),
])
def test_coil_length_and_count_keys_kept_apart(attr, key, says):
    s = sizes()
    s["instances"]["L1"][attr] = key
    with pytest.raises(SystemExit, match=says):
        check_sizes(s)


def test_coil_limits_follow_the_model():
    limits = sizing.DEVICES["inductor3"]
    assert (limits["w"].low, limits["w"].high) == tapped.W_RANGE[2]
    assert (limits["s"].low, limits["s"].high) == tapped.S_RANGE[2]
    assert limits["d"].high == tapped.D_MAX[2] and limits["d"].low_open
    assert (limits["nr_r"].low, limits["nr_r"].high) == (2, 2)


def test_coil_range_of_its_own_turns(monkeypatch):
    # With a second turn count fitted, each count keeps its own range: w 12 um passes the
    # union of the ranges but not the narrower one of three turns.
    monkeypatch.setattr(tapped, "TURNS", (2, 3))
    monkeypatch.setattr(tapped, "W_RANGE", {2: (2.5, 14.0), 3: (2.5, 10.0)})
    monkeypatch.setattr(tapped, "S_RANGE", {2: (2.0, 8.0), 3: (2.0, 8.0)})
    monkeypatch.setattr(tapped, "D_MAX", {2: 150.0, 3: 150.0})
    devices = dict(sizing.DEVICES)
    devices["inductor3"] = dict(devices["inductor3"], nr_r=Limit(False, 2, 3))
    monkeypatch.setattr(sizing, "DEVICES", devices)
    s = sizes()
    s.update(ld_turns=3, ld_w_um=10.0)
    check_sizes(s)
    s["ld_w_um"] = 12.0
    with pytest.raises(SystemExit, match="inductor3 L1: w 12 um outside 2.5 to 10 um for 3 turns"):
        check_sizes(s)


# the stand-in load

def test_load_written_as_params():
    text = params_text(check_sizes(sizes()), "input_stage", "dibas params")
    assert ".param input_stage_standin_r_ohm = 1000\n" in text
    assert ".param input_stage_standin_c_ff = 40\n" in text


@pytest.mark.parametrize("value", ["1 kohm", True, float("inf"), None])
def test_garbled_load_refused(value):
    s = sizes()
    s["load"]["standin_r_ohm"] = value
    with pytest.raises(SystemExit, match=r"load\.standin_r_ohm.* is not a number"):
        check_sizes(s)


@pytest.mark.parametrize("value", [0, -40])
def test_load_not_above_zero_refused(value):
    s = sizes()
    s["load"]["standin_c_ff"] = value
    with pytest.raises(SystemExit, match=f"load.standin_c_ff = {value} must be above 0"):
        check_sizes(s)


def test_load_just_above_zero_accepted():
    s = sizes()
    s["load"]["standin_c_ff"] = 1e-3
    check_sizes(s)


def test_load_not_a_table_refused():
    s = sizes()
    s["load"] = 1000
    with pytest.raises(SystemExit, match=r"\[load\] must be a table of numbers"):
        check_sizes(s)


@pytest.mark.parametrize("table,key,says", [
    ("load", "ref_ma", r"load\.ref_ma has the name of bias\.ref_ma"),
    ("load", "casc_ng", r"load\.casc_ng has the name of a size key"),
    ("bias", "la_turns", r"bias\.la_turns has the name of a size key"),
])
def test_name_repeated_across_tables_refused(table, key, says):
    s = sizes()
    s[table][key] = 1.0
    with pytest.raises(SystemExit, match=says):
        check_sizes(s)


def test_load_value_missing_in_file_refused(tmp_path):
    text = (ROOT / "sizing" / "input_stage.toml").read_text()
    assert "standin_r_ohm = 1000" in text
    bad = tmp_path / "input_stage.toml"
    bad.write_text(text.replace("standin_r_ohm = 1000", "standin_r_ohm ="))
    with pytest.raises(SystemExit, match="not valid TOML"):
        load_sizes(bad)


def test_sizing_file_names_its_generator():
    head = (ROOT / "sizing" / "input_stage.toml").read_text().splitlines()[:2]
    assert "written by `dibas size --stage input`" in " ".join(head)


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
    ("coil_width_um", 2.49, "inductor3 w of L5: 'coil_width_um' = 2.49 um outside 2.5..14 um"),
    ("coil_width_um", 14.01, "outside 2.5..14"),
    ("coil_space_um", 1.99, "inductor3 s of L5: 'coil_space_um' = 1.99 um outside 2..8 um"),
    ("coil_space_um", 8.01, "outside 2..8"),
    ("coil_inner_um", 0.0, "inductor3 d of L5: 'coil_inner_um' = 0 um must be above 0 um"),
    ("coil_inner_um", 150.01, "inductor3 d of L5: 'coil_inner_um' = 150.01 um above 150 um"),
    ("coil_loops", 1, "inductor3 nr_r of L5: 'coil_loops' = 1 outside 2..2"),
    ("coil_loops", 3, "outside 2..2"),
])
def test_other_cell_past_limit_refused(key, value, says):
    s = other()
    s[key] = value
    with pytest.raises(SystemExit, match=says.replace(".", r"\.")):
        check_sizes(s)


@pytest.mark.parametrize("key,value", [
    ("q_emitters", 10), ("q_emitters", 1), ("c_side_um", 100.0), ("c_side_um", 1.0),
    ("r_width_um", 0.5), ("r_length_um", 0.01), ("m_length_um", 0.13), ("m_fingers", 1),
    ("m_width_um", 0.6), ("coil_width_um", 2.5), ("coil_width_um", 14.0),
    ("coil_space_um", 2.0), ("coil_space_um", 8.0), ("coil_inner_um", 0.01),
    ("coil_inner_um", 150.0), ("coil_loops", 2),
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


def test_input_stage_holds_every_key():
    # The keys that the benches and DIBAS read; `dibas size --stage input` writes the same.
    s = sizes()
    coils = [f"{c}_{a}" for c in ("ld", "lfc", "lfs", "la") for a in ("w_um", "s_um", "d_um", "turns")]
    caps = [f"{c}_{a}" for c in ("c1", "ce", "cc", "cf", "cg", "ct") for a in ("w_um", "l_um")]
    plain = {"nx_p", "nx_n", "res_w_um", "res_l_um", "casc_w_um", "casc_l_um", "casc_ng",
             *coils, *caps}
    assert set(sizing.size_keys(s)) == plain
    assert set(s["bias"]) == {"ref_ma", "ref_nx", "casc_ma", "rep_w_um", "rep_ng",
                              "ref_res_w_um", "ref_res_l_um", "ref_res_tt_ohm"}
    assert set(s["load"]) == {"standin_r_ohm", "standin_c_ff"}
