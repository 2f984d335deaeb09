"""extract/path_resistance.py on small netlists in Magic's form, against series and parallel sums."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("path_resistance",
                                               ROOT / "extract" / "path_resistance.py")
path_resistance = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(path_resistance)

# C1's bottom plate reaches the base through 2 ohm, then 3 ohm and 6 ohm in parallel (2 ohm);
# the two drain stripes hang 10 ohm and 30 ohm from OP
NETLIST = """* cell, extracted by Magic
.subckt cell EP OP VSS
X0 EP__label3xt0 bn__w_1_2t1 cap_cmim l=20u w=20u
X1 bn__w_1_2t0 VB VSS rppd l=10u w=0.5u postsim=1
XQ2 cn bn EP VSS npn13g2 nx=4
X2 OP__label2xt0 VG cn VSS sg13_lv_nmos w=1u l=0.13u
X3 cn VG OP__label2xt1 VSS sg13_lv_nmos w=1u l=0.13u
Rw0 bn__w_1_2t1 bn__w_1_2n0 2.0
Rw1 bn__w_1_2n0 bn__w_1_2t0 3.0
Rw2 bn__w_1_2n0 bn__w_1_2t0 6000m
Rw3 bn bn__w_1_2t0 0.001
Rw4 EP EP__label3xt0 1.5
Rw5 OP OP__label2xt0 10
+
Rw6 OP OP__label2xt1 30
Cw0 bn__w_1_2t1 VSS 1e-15
Rfloat0 net_1 0 1e15
.ends cell
"""


def measure(tmp_path, text, start, end):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    resistors, terminals = path_resistance.read(str(path))
    return path_resistance.resistance(resistors, terminals, start, end)


def test_series_and_parallel(tmp_path):
    assert measure(tmp_path, NETLIST, "cap_cmim@bn", "npn13g2@bn") == pytest.approx(4.001)
    assert measure(tmp_path, NETLIST, "npn13g2@bn", "cap_cmim@bn") == pytest.approx(4.001)
    assert measure(tmp_path, NETLIST, "cap_cmim@bn", "rppd@bn") == pytest.approx(4.0)


def test_port_to_device(tmp_path):
    assert measure(tmp_path, NETLIST, "EP", "cap_cmim@EP") == pytest.approx(1.5)


def test_several_terminals_are_joined(tmp_path):
    assert measure(tmp_path, NETLIST, "sg13_lv_nmos@OP", "OP") == pytest.approx(7.5)


def test_unequal_stripes_either_way(tmp_path):
    swapped = NETLIST.replace("OP OP__label2xt0 10", "OP OP__label2xt0 30").replace(
        "OP OP__label2xt1 30", "OP OP__label2xt1 10")
    assert measure(tmp_path, swapped, "OP", "sg13_lv_nmos@OP") == pytest.approx(7.5)


def test_same_node_reads_zero(tmp_path):
    assert measure(tmp_path, NETLIST, "EP", "npn13g2@EP") == 0.0


def test_main_prints_every_path(tmp_path, capsys):
    full = NETLIST.replace("XQ2 cn bn EP VSS npn13g2 nx=4", "XQ2 cn bn EP VSS npn13g2 nx=4\n"
                           "XQ1 cp bp EN VSS npn13g2 nx=4\n"
                           "X4 EN bp cap_cmim\nX5 bp VB VSS rppd\nX6 OP VG cp VSS sg13_lv_nmos\n"
                           "X7 ON VG cn VSS sg13_lv_nmos\nRw9 cp cn 1\nRw10 EN ON 1")
    path = tmp_path / "cell.spice"
    path.write_text(full)
    path_resistance.main(str(path))
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == list(path_resistance.PATHS)
    assert "c1_to_bn_ohm = 4.001" in printed


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        path_resistance.read(str(tmp_path / "none.spice"))


def test_capacitance_only_fails(tmp_path):
    only_c = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("R"))
    with pytest.raises(SystemExit, match="capacitance only"):
        measure(tmp_path, only_c, "EP", "cap_cmim@EP")


@pytest.mark.parametrize("line,says", [
    ("Rw7 bn__w_1_2t1 bn__w_1_2n0 two", "is no number"),
    ("Rw7 bn__w_1_2t1 bn__w_1_2n0", "unread resistor line"),
    ("Rw7 bn__w_1_2t1 bn__w_1_2n0 0", "resistor of 0 ohm"),
    ("Q9 cn bn EP npn13g2", "unread line"),
])
def test_garbled_line_fails(tmp_path, line, says):
    with pytest.raises(SystemExit, match=says):
        measure(tmp_path, NETLIST.replace(".ends", line + "\n.ends"), "EP", "cap_cmim@EP")


def test_unknown_end_fails(tmp_path):
    with pytest.raises(SystemExit, match="no cap_cmim terminal on net bq"):
        measure(tmp_path, NETLIST, "cap_cmim@bq", "npn13g2@bn")
    with pytest.raises(SystemExit, match="no node EQ"):
        measure(tmp_path, NETLIST, "EQ", "npn13g2@bn")


def test_no_resistive_path_fails(tmp_path):
    with pytest.raises(SystemExit, match="no resistive path"):
        measure(tmp_path, NETLIST, "EP", "npn13g2@bn")
