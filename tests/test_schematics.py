"""Schematics show the circuit: the signal path as wires, labels only for ports and rails."""

import re
from pathlib import Path

import pytest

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
