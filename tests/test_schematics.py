"""Schematics show the circuit: the signal path as wires, labels only for ports and rails."""

import re
from pathlib import Path

import pytest

from dibas import kit

ROOT = Path(__file__).resolve().parents[1]
RAILS = {"VSS", "VDD", "VB", "VG"}
SCHEMATICS = sorted((ROOT / "xschem").glob("*.sch"))


def lab_pins(text):
    return re.findall(r"^C \{devices/lab_pin\.sym\}.*\blab=(\S+?)\}?$", text, re.M)


@pytest.mark.parametrize("sch", SCHEMATICS, ids=lambda p: p.name)
def test_signal_path_drawn_as_wires(sch):
    text = sch.read_text()
    assert re.search(r"^N ", text, re.M), f"{sch.name} has no wire"
    signal = sorted(set(lab_pins(text)) - RAILS)
    assert not signal, f"{sch.name} joins signal nets by lab_pin labels: {signal}"


@pytest.mark.parametrize("sch", SCHEMATICS, ids=lambda p: p.name)
def test_no_pin_left_unwired(sch):
    # xschem names a net that no wire or label names netN: a device pin that misses its wire.
    netlist = ROOT / "cells" / f"{sch.stem}.spice"
    assert netlist.is_file(), f"no netlist {netlist.name} for {sch.name}"
    devices = [l for l in netlist.read_text().splitlines() if l[:1] in "XMQRCL"]
    assert devices, f"{netlist.name} holds no device"
    loose = sorted({n for l in devices for n in l.split()[1:] if re.fullmatch(r"net\d+", n)})
    assert not loose, f"{netlist.name}: pins on unnamed nets {loose}"


def test_label_reader_finds_a_signal_label():
    text = "C {devices/lab_pin.sym} -180 -30 0 0 {name=l1 sig_type=std_logic lab=CP}\n"
    assert lab_pins(text) == ["CP"]


# input_stage: the nets of every instance, in the kit symbols' pin order
INPUT_STAGE = {
    "XQ1": "CP BP EP VSS", "XQ2": "CN BN EN VSS",
    "XC1": "EP BN", "XC2": "EN BP", "XC9": "EP EN",
    "XR1": "VB BP VSS", "XR2": "VB BN VSS",
    "XL1": "EP VSS EN VSS", "XL2": "CP VDD CN VSS",
    "XC3": "CP SP", "XC4": "CN SN", "XC5": "CP CN",
    "XL3": "SP VSS SN VSS",
    "XM1": "OP VG SP VSS", "XM2": "ON VG SN VSS",
    "XC7": "VG VSS", "XC8": "VG VSS",
    "XL4": "OP VDD ON VSS", "XC6": "OP ON",
}
PORTS = "EP EN OP ON VB VG VDD VSS"
DEVICE = {"Q": "npn13G2", "C": "cap_cmim", "R": "rppd", "L": "inductor3", "M": "sg13_lv_nmos"}


def instances(netlist_text):
    return {l.split()[0]: l.split() for l in netlist_text.splitlines() if l[:1] == "X"}


def test_input_stage_nets():
    net = (ROOT / "cells" / "input_stage.spice").read_text()
    assert re.search(rf"^\.subckt input_stage {PORTS}$", net, re.M), net
    found = instances(net)
    assert sorted(found) == sorted(INPUT_STAGE)
    for name, nets in INPUT_STAGE.items():
        words = found[name]
        pins = len(nets.split())
        assert " ".join(words[1:1 + pins]) == nets, f"{name}: {' '.join(words)}"
        assert words[1 + pins] == DEVICE[name[1]], f"{name}: {' '.join(words)}"


def test_input_stage_cascodes_in_rf_mode():
    found = instances((ROOT / "cells" / "input_stage.spice").read_text())
    for name, words in found.items():
        assert ("rfmode=1" in words) == (name in ("XM1", "XM2")), " ".join(words)


def test_input_stage_symbol_ports():
    sym = (ROOT / "xschem" / "input_stage.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) .*sim_pinnumber=(\d+)\}$", sym, re.M)
    assert [name for name, _ in sorted(pins, key=lambda p: int(p[1]))] == PORTS.split()


def test_input_stage_rfmode_formats_follow_the_kit_symbol():
    # The kit's sg13_lv_nmos symbol has no rfmode field: M1 and M2 carry its two formats with
    # rfmode=1 added, so the simulation and the LVS netlists both write it.
    symbol = (kit.kit_root() / "libs.tech/xschem/sg13g2_pr/sg13_lv_nmos.sym").read_text()
    sch = (ROOT / "xschem" / "input_stage.sch").read_text()
    for attr in ("format", "lvs_format"):
        kit_format = re.search(rf'^{attr}="([^"]*)"', symbol, re.M)
        assert kit_format, f"no {attr} in the kit's sg13_lv_nmos.sym"
        for name in ("M1", "M2"):
            line = re.search(rf"^C \{{sg13g2_pr/sg13_lv_nmos\.sym\}} .*\{{name={name} .*$", sch, re.M)
            assert line, f"{name} is not an sg13_lv_nmos in input_stage.sch"
            own = re.search(rf'(?<=\s){attr}="([^"]*)"', line.group(0))
            assert own and own.group(1) == kit_format.group(1) + " rfmode=1", (name, attr)
