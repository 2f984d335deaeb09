"""input_op bench against lone devices and hand values, and the side it picks."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from dibas import kit, spice
from dibas.sizing import load_sizes, params_text

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
PARAMS = "input_stage_params.spice"
SIDES = ("vce_p", "vce_n", "vbc_p", "vbc_n", "vgs_p", "vgs_n", "vds_p", "vds_n")
FIGURES = ("vce_min_v", "vbc_max_v", "vgs_min_v", "vds_min_v", "ic_p_ma", "ic_n_ma")
TT = kit.CORNERS["tt"]

# Each side carries less than the diode's share of the reference: the base resistor's drop,
# the saturated HBT and the diode's self-heating take 8 % at 27 C and 13 % at 125 C (tt).
CURRENT_BELOW = 0.15


@pytest.fixture(autouse=True)
def other_kit_named(monkeypatch):
    # The runner names the kit's models and OSDI files by path, so $PDK must not matter.
    monkeypatch.setenv("PDK", "nokit")


def _netlist():
    return (CELLS / "input_stage.spice").read_text()


def _instance(name):
    line = re.search(rf"^{name} .*$", _netlist(), re.M)
    assert line, f"{name} not found in cells/input_stage.spice"
    return dict(re.findall(r"(\w+)=(\S+)", line.group(0)))


def _bias():
    text = (CELLS / PARAMS).read_text()
    return {key: float(value) for key, value in
            re.findall(r"^\.param input_stage_(\w+) = (\S+)$", text, re.M)}


def _includes(cells):
    # What signoff prepends: the [spice] include files, with $cells pointing at `cells`.
    config = tomllib.loads((ROOT / "signoff" / "frontend_diff.toml").read_text())
    names = dict(config["vars"], cells=str(cells))
    return [ROOT / re.sub(r"\$(\w+)", lambda m: names[m.group(1)], entry)
            for entry in config["spice"]["include"]]


class RunFailed(Exception):
    """ngspice exited non-zero or reported an error; the message holds its output."""


def _run(folder, body):
    # The deck as signoff writes it, not through dibas.spice.run: the runner's iteration
    # limits switch to spice3 gmin stepping, which finds no operating point for this bench.
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit_lines() + ["set strict_errorhandling"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(body.rstrip("\n") + "\n")
    done = subprocess.run([spice.ngspice(), "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    if done.returncode or spice.error_lines(output):
        raise RunFailed(output)

    figures = {}
    for line in output.splitlines():
        match = spice.VALUE.match(line)
        if match:
            assert spice.NUMBER.match(match.group(2)), line
            figures[match.group(1)] = float(match.group(2))
    return figures


def _bench(tmp_path, name, nx=None, condition=TT, params="committed"):
    """input_op on the schematic netlist, Q1/Q2 at nx = (p, n) if given, each side's figures
    printed beside the bench's own. params is the params file's text, or None for no file."""
    folder = tmp_path / name
    cells = folder / "cells"
    cells.mkdir(parents=True)
    netlist = _netlist()
    if nx:
        for instance, count in zip(("XQ1", "XQ2"), nx):
            netlist, found = re.subn(rf"^({instance} .*\bNx=)\d+", rf"\g<1>{count}", netlist,
                                     flags=re.M)
            assert found == 1, f"{instance} not found in cells/input_stage.spice"
    (cells / "input_stage.spice").write_text(netlist)
    if params == "committed":
        params = (CELLS / PARAMS).read_text()
    if params is not None:
        (cells / PARAMS).write_text(params)

    bench = (ROOT / "benches" / "input_op.sp").read_text().splitlines()
    body = "\n".join(bench[1:])
    assert body.count(".endc") == 1
    body = body.replace(".endc", "".join(f'echo "{s}_v = $&{s}"\n' for s in SIDES) + ".endc")

    # signoff's order: title, models, .temp and vdd, includes, cell, bench
    includes = [f'.include "{path}"' for path in _includes(cells)]
    deck = [bench[0], *kit.lib_lines(condition), *includes,
            f'.include "{cells / "input_stage.spice"}"', body]
    figures = _run(folder, "\n".join(deck))
    for key in FIGURES:
        assert key in figures and math.isfinite(figures[key]), (key, figures)
    return figures


def _reference_ma(condition, nx):
    bias = _bias()
    return bias["ref_ma"] * (condition.temp + 273.15) / 300 * nx / bias["ref_nx"]


def test_params_file_follows_sizing_file():
    sizing = ROOT / "sizing" / "input_stage.toml"
    made = params_text(load_sizes(sizing), "input_stage", "dibas params")
    lines = [line for line in made.splitlines() if line.startswith(".param")]
    committed = [line for line in (CELLS / PARAMS).read_text().splitlines()
                 if line.startswith(".param")]
    assert committed == lines
    for key in ("ref_nx", "ref_ma", "cascode_gate_v"):
        assert key in _bias()


def test_bench_without_params_file_fails(tmp_path):
    with pytest.raises(RunFailed, match=r"Could not find include file .*input_stage_params"):
        _bench(tmp_path, "bench", params=None)


def _without_bias(text):
    return "".join(line for line in text.splitlines(keepends=True)
                   if not re.match(r"\.param input_stage_(ref_nx|ref_ma|cascode_gate_v) ", line))


def _garbled(text):
    return text.replace("input_stage_ref_ma = ", "input_stage_ref_ma = 0.2.")


@pytest.mark.parametrize("change", [_without_bias, _garbled], ids=["no_bias", "garbled"])
def test_bench_with_bad_params_fails(tmp_path, change):
    # A sizing file without [bias] gives a params file of sizes only; the bench has no
    # values of its own to fall back on.
    text = (CELLS / PARAMS).read_text()
    assert change(text) != text
    with pytest.raises(RunFailed, match=r"Undefined parameter \[input_stage_ref_ma\]"):
        _bench(tmp_path, "bench", params=change(text))


def _repeated(deck, values):
    """Numbers on a deck's element lines (outside .control) that equal a size or bias value,
    with or without their SPICE suffix."""
    found = []
    control = False
    for line in deck.splitlines()[1:]:
        word = line.strip().lower()
        control = (control or word.startswith(".control")) and not word.startswith(".endc")
        if control or word.startswith("*"):
            continue
        for number in re.findall(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)[a-z]*", word):
            if float(number) in values:
                found.append((number, line))
    return found


def test_benches_repeat_no_size_or_bias():
    values = {float(v) for v in _bias().values()}
    assert values
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        assert _repeated(deck.read_text(), values) == [], deck.name


def test_repeated_value_is_found():
    deck = "title\nXQB vb vb 0 0 npn13G2 Nx=4\nBPTAT 0 vb I = 0.26m*temper\nVVG vg 0 1.05\n"
    found = [number for number, _ in _repeated(deck, {4.0, 0.26, 1.05})]
    assert found == ["4", "0.26", "1.05"]


def test_bench_vgs_matches_lone_device(tmp_path):
    bench = _bench(tmp_path, "bench")
    assert bench["ic_p_ma"] == pytest.approx(bench["ic_n_ma"], rel=1e-6), bench
    cascode = _instance("XM1")

    # Lone cascode: source at the bench's collector voltage (the emitter sits at 0 V through
    # its choke) with bulk at 0, so the body effect matches; drain at source + VDS; sweep
    # the gate and read where the drain current equals the bench's.
    source = bench["vce_min_v"]
    lone = _run(tmp_path / "lone", f"""lone sg13_lv_nmos at the bench's bias
{chr(10).join(kit.lib_lines(TT))}
XM d g s 0 sg13_lv_nmos w={cascode["w"]} l={cascode["l"]} ng={cascode["ng"]}
VS s 0 {source}
VD d 0 {source + bench["vds_min_v"]}
VG g 0 0
.control
set num_threads=1
dc vg 0 1.5 1m
let id = -i(vd)
let vgs = v(g) - v(s)
meas dc vgs_lone find vgs when id={bench["ic_p_ma"] * 1e-3}
echo "vgs_lone_v = $&vgs_lone"
.endc
.end
""")
    for figure in ("vgs_p_v", "vgs_n_v", "vgs_min_v"):
        assert lone["vgs_lone_v"] == pytest.approx(bench[figure], abs=0.005), (figure, lone, bench)


def test_bench_vbc_matches_lone_hbt(tmp_path):
    # Lone npn13G2 of the same Nx, emitter at 0, collector held at the bench's VCE: the VBE
    # that carries the bench's collector current, minus VCE, is VBC. A swapped sense (VCB)
    # or a collector taken from the wrong node misses by far more than 1 mV.
    bench = _bench(tmp_path, "bench")
    assert bench["ic_p_ma"] == pytest.approx(bench["ic_n_ma"], rel=1e-6), bench
    vce = bench["vce_min_v"]
    lone = _run(tmp_path / "lone", f"""lone npn13G2 at the bench's collector current and VCE
{chr(10).join(kit.lib_lines(TT))}
XQ c b 0 0 npn13G2 Nx={_instance("XQ1")["Nx"]}
VC c 0 {vce}
VB b 0 0
.control
set num_threads=1
dc vb 0.6 1.0 0.5m
let ic = -i(vc)
meas dc vbe_lone find v(b) when ic={bench["ic_p_ma"] * 1e-3}
let vbc_lone = vbe_lone - {vce}
echo "vbc_lone_v = $&vbc_lone"
.endc
.end
""")
    for figure in ("vbc_p_v", "vbc_n_v", "vbc_max_v"):
        assert lone["vbc_lone_v"] == pytest.approx(bench[figure], abs=0.001), (figure, lone, bench)


@pytest.mark.parametrize("condition", [TT, kit.BY_NAME["tt_125_1v20"]], ids=str)
def test_side_currents_follow_reference(tmp_path, condition):
    bench = _bench(tmp_path, "bench", condition=condition)
    for side, instance in (("ic_p_ma", "XQ1"), ("ic_n_ma", "XQ2")):
        reference = _reference_ma(condition, int(_instance(instance)["Nx"]))
        assert reference * (1 - CURRENT_BELOW) < bench[side] < reference, (side, reference, bench)


@pytest.mark.parametrize("nx", [(4, 1), (1, 4)])
def test_one_sided_currents(tmp_path, nx):
    # One HBT at a quarter of the other's area carries about a quarter of its current.
    bench = _bench(tmp_path, "bench", nx)
    for side, count in zip(("ic_p_ma", "ic_n_ma"), nx):
        reference = _reference_ma(TT, count)
        assert reference * (1 - CURRENT_BELOW) < bench[side] < reference, (side, reference, bench)
    ratio = bench["ic_p_ma"] / bench["ic_n_ma"]
    assert ratio == pytest.approx(nx[0] / nx[1], rel=0.1), (ratio, bench)


@pytest.mark.parametrize("nx", [(4, 1), (1, 4)])
def test_bench_picks_worse_side(tmp_path, nx):
    # Unequal sides in both orders: the bench must report the lower VCE, VGS and VDS and the
    # higher VBC, whichever side holds them.
    bench = _bench(tmp_path, "bench", nx)
    for name, pick in (("vce", min), ("vbc", max), ("vgs", min), ("vds", min)):
        p, n = bench[f"{name}_p_v"], bench[f"{name}_n_v"]
        assert abs(p - n) > 0.01, (name, bench)
        picked = bench[f"{name}_{'max' if pick is max else 'min'}_v"]
        assert picked == pytest.approx(pick(p, n), abs=1e-9), (name, bench)

