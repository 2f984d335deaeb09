"""The ngspice runner and the conditions: every way a run or a name can fail does fail."""

import os
import subprocess
import sys

import numpy as np
import pytest

from dibas import kit, spice

TT = kit.CORNERS["tt"]


def deck(tmp_path, body, name="t"):
    return spice.write_deck(tmp_path, name, "\n".join(["runner test"] + kit.lib_lines(TT) + body))


def test_a_good_deck_prints_and_writes(tmp_path):
    d = deck(tmp_path, ["R1 a 0 1k", "V1 a 0 dc 1", ".control", "set num_threads=1", "op",
                        "write op.raw all", "let i_ma = -i(v1) * 1e3", "print i_ma",
                        "quit", ".endc", ".end"])
    assert spice.run(d) == [("i_ma", pytest.approx(1.0))]
    raw = spice.read_raw(tmp_path / "op.raw")
    assert raw["v(a)"][0] == pytest.approx(1.0)
    # the deck carries the counts and the seed; the folder its own .spiceinit
    text = d.read_text()
    assert spice.ITERATION_LIMITS in text and f"seed={spice.SEED}" in text
    assert "strict_errorhandling" in (tmp_path / ".spiceinit").read_text()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(deck(tmp_path, [".end"]))


def test_deck_that_errors_names_itself(tmp_path):
    d = deck(tmp_path, ["XQ1 c b 0 0 npn13G2_nosuch Nx=1", "V1 c 0 1", "V2 b 0 0.8",
                        ".control", "op", "quit", ".endc", ".end"])
    with pytest.raises(spice.SpiceError, match=str(d)):
        spice.run(d)


def test_operating_point_beyond_its_counts_fails(tmp_path, monkeypatch):
    # Counts cut to three iterations, no gmin or source steps and no transient ramp: the
    # self-heating HBT at 125 C needs more, so the run must fail, not hang or pass.
    monkeypatch.setattr(spice, "ITERATION_LIMITS", ".options itl1=3 itl2=3 gminsteps=0 "
                        "srcsteps=0\n.options optran=0 0 0 100p 2n 0")
    body = [ln for ln in kit.lib_lines(kit.CORNERS["slow_hot"])]
    d = spice.write_deck(tmp_path, "lim", "\n".join(
        ["count limit"] + body + ["VB b 0 dc 0.95", "VC c 0 dc 1.08",
                                  "XQ1 c b 0 0 npn13G2 Nx=1", ".control", "op",
                                  "write op.raw all", "quit", ".endc", ".end"]))
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(d)


@pytest.mark.parametrize("line, why", [
    ("gain_db = 12.5dB", "holds no number"),
    ("gain_db = nan", "holds no number"),
    ("something ngspice never prints", "not a result"),
    ("Error: unknown subckt", "ngspice reports"),
])
def test_garbled_output_fails(line, why):
    with pytest.raises(spice.SpiceError, match=why):
        spice.parse_log(f"No. of Data Rows : 1\nok_v = 1.5\n{line}\n", "deck.sp")


def test_known_lines_and_values_parse():
    text = ("\nNote: No compatibility mode selected!\n\nCircuit: x\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "a_v = -1.25e-03\nb = 7\nngspice-45 done")
    assert spice.parse_log(text, "d.sp") == [("a_v", -1.25e-3), ("b", 7.0)]


def raw_bytes(names, rows, complex_=False):
    head = ["Title: t", "Date: d", "Plotname: p", f"Flags: {'complex' if complex_ else 'real'}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    head += ["Binary:"]
    data = np.array(rows, dtype="<c16" if complex_ else "<f8")
    return ("\n".join(head) + "\n").encode() + data.tobytes()


def test_raw_reader_against_known_bytes(tmp_path):
    p = tmp_path / "r.raw"
    p.write_bytes(raw_bytes(["frequency", "I(V1)"], [[1e6, 2 + 3j], [2e6, -1j]], True))
    r = spice.read_raw(p)
    assert list(r["i(v1)"]) == [2 + 3j, -1j] and list(r["frequency"]) == [1e6, 2e6]


@pytest.mark.parametrize("spoil", ["truncate", "header", "missing", "nan"])
def test_garbled_raw_fails(tmp_path, spoil):
    p = tmp_path / "r.raw"
    good = raw_bytes(["v(a)", "v(b)"], [[1.0, 2.0]])
    if spoil == "truncate":
        p.write_bytes(good[:-4])
    elif spoil == "header":
        p.write_bytes(good.replace(b"No. Points: 1", b"No. Points: x"))
    elif spoil == "nan":
        p.write_bytes(raw_bytes(["v(a)", "v(b)"], [[1.0, float("nan")]]))
    with pytest.raises(spice.SpiceError):
        spice.read_raw(p)


def test_condition_names():
    assert len(kit.CONDITIONS) == 27 and len(set(kit.BY_NAME)) == 27
    assert [c.name for c in kit.select(["tt"])][:3] == ["tt_m40_1v08", "tt_m40_1v20", "tt_m40_1v32"]
    assert len(kit.select(["tt"])) == 9 and len(kit.select(["all"])) == 27
    assert kit.select(["slow_hot"]) == [kit.BY_NAME["ss_125_1v08"]]
    # the five corners carry the sections signoff puts in front of a bench
    lines = "\n".join(kit.lib_lines(kit.CORNERS["fast_cold"]))
    for section in ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"):
        assert f" {section}" in lines
    assert ".temp -40" in lines and ".param vdd=1.32" in lines


def test_unknown_condition_fails():
    with pytest.raises(kit.KitError, match="no condition named 'tt_28_1v20'"):
        kit.select(["tt_28_1v20"])


def test_kit_nokit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.lib_lines(TT, kit="nokit")


@pytest.mark.parametrize("args, said", [
    (["--conditions", "nope"], "no condition named 'nope'"),
    (["--conditions", "tt_27_1v20", "--kit", "nokit"], "kit 'nokit'"),
])
def test_characterise_command_refuses(tmp_path, args, said):
    out = subprocess.run([sys.executable, "-m", "dibas", "characterise", "--out",
                          str(tmp_path / "t"), "--work", str(tmp_path / "w")] + args,
                         capture_output=True, text=True)
    assert out.returncode != 0 and said in out.stderr + out.stdout
    assert not (tmp_path / "t").exists()


@pytest.mark.parametrize("module, fn, old, new, deck", [
    ("nmos", "characterise_switch", "sg13_lv_nmos w=", "sg13_no_nmos w=", "switch/nmos.sp"),
    ("passives", "characterise", " cap_cmim w=", " cap_nomim w=", "passives.sp"),
])
def test_characteriser_failed_deck_names_itself(tmp_path, monkeypatch, module, fn, old, new, deck):
    import importlib
    mod = importlib.import_module(f"dibas.characterise.{module}")
    good = mod.deck_text
    monkeypatch.setattr(mod, "deck_text", lambda *a: good(*a).replace(old, new))
    with pytest.raises(spice.SpiceError) as err:
        getattr(mod, fn)(TT, tmp_path)
    assert str(tmp_path / deck) in str(err.value)
