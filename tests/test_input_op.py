"""input_op against lone devices and the reference's law, the side it picks, and the deck runner
that the input stage's bench tests share."""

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
DECKS = ("input_op", "input_sp", "input_noise")
FIGURES = {
    "input_op": ("vce_min_v", "vbc_max_v", "vgs_min_v", "vds_margin_min_v", "ic_p_ma", "ic_n_ma",
                 "id_casc_ma"),
    "input_sp": ("s11_max_db", "s11_24_db", "gain_db"),
    "input_noise": ("nf_db", "nf_max_db"),
}
# each side's figures, printed beside the bench's own by the tests
SIDES = {
    "vce_p": "vce_p", "vce_n": "vce_n", "vbc_p": "vbc_p", "vbc_n": "vbc_n",
    "vgs_p": "vgs_p", "vgs_n": "vgs_n", "vds_p": "vds_p", "vds_n": "vds_n",
    "margin_p": "margin_p", "margin_n": "margin_n",
    "vsp": "v(xdut.sp)", "vsn": "v(xdut.sn)", "vep": "v(ep)", "ven": "v(en)",
    "id_dev_p": "1000 * @n.xdut.xm1.nsg13_lv_nmos[ids]",
    "id_dev_n": "1000 * @n.xdut.xm2.nsg13_lv_nmos[ids]",
}
TT = kit.CORNERS["tt"]
BOLTZMANN_EV = 8.617333e-5

# Each side's collector current sits below the law's value: the base current's drop across
# R1 or R2 and the diode's own base current take 5 % at tt, 27 C and up to 15 % at 125 C.
CURRENT_BELOW = 0.15
# The cascode's VDS is about VDD where its replica's is its VGS, so channel-length modulation
# moves the mirrored current by 2 to 3 %.
CASCODE_WITHIN = 0.05


@pytest.fixture(autouse=True)
def other_kit_named(monkeypatch):
    # The runner names the kit's models and OSDI files by path, so $PDK must not matter.
    monkeypatch.setenv("PDK", "nokit")


def netlist():
    return (CELLS / "input_stage.spice").read_text()


def instance(name):
    line = re.search(rf"^{name} .*$", netlist(), re.M)
    assert line, f"{name} not found in cells/input_stage.spice"
    return dict(re.findall(r"(\w+)=(\S+)", line.group(0)))


def params():
    text = (CELLS / PARAMS).read_text()
    return {key: float(value) for key, value in
            re.findall(r"^\.param input_stage_(\w+) = (\S+)$", text, re.M)}


def includes(cells):
    # What signoff prepends: the [spice] include files, with $cells pointing at `cells`.
    config = tomllib.loads((ROOT / "signoff" / "frontend_diff.toml").read_text())
    names = dict(config["vars"], cells=str(cells))
    return [ROOT / re.sub(r"\$(\w+)", lambda m: names[m.group(1)], entry)
            for entry in config["spice"]["include"]]


class RunFailed(Exception):
    """ngspice exited non-zero or reported an error; the message holds its output."""


def run(folder, body):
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
            if not spice.NUMBER.match(match.group(2)):
                raise RunFailed(f"no number in {line!r}\n{output}")
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench(tmp_path, name, deck="input_op", cell=None, condition=TT, params_text="committed",
          echo=None, edit=None):
    """A bench deck as signoff writes it, on the committed netlist or `cell` (a netlist's
    text), with the committed params file, `params_text` or none (None). `echo` maps more
    names to expressions printed at the end of .control; `edit` changes the deck's body."""
    folder = tmp_path / name
    cells = folder / "cells"
    cells.mkdir(parents=True)
    (cells / "input_stage.spice").write_text(netlist() if cell is None else cell)
    if params_text == "committed":
        params_text = (CELLS / PARAMS).read_text()
    if params_text is not None:
        (cells / PARAMS).write_text(params_text)

    lines = (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    assert body.count(".endc") == 1
    if echo:
        body = body.replace(".endc", "".join(f"let t_{key} = {value}\n"
                                             f'echo "{key} = $&t_{key}"\n'
                                             for key, value in echo.items()) + ".endc")
    if edit:
        body = edit(body)

    # signoff's order: title, models, .temp and vdd, includes, cell, bench
    deck_lines = [lines[0], *kit.lib_lines(condition),
                  *[f'.include "{path}"' for path in includes(cells)],
                  f'.include "{cells / "input_stage.spice"}"', body]
    figures = run(folder, "\n".join(deck_lines))
    for key in FIGURES[deck]:
        assert key in figures and math.isfinite(figures[key]), (key, figures)
    return figures


def with_nx(nx):
    text = netlist()
    for name, count in zip(("XQ1", "XQ2"), nx):
        text, found = re.subn(rf"^({name} .*\bNx=)\d+", rf"\g<1>{count}", text, flags=re.M)
        assert found == 1, f"{name} not found in cells/input_stage.spice"
    return text


def with_series(text, instance_name, net, ohm):
    """The netlist with `ohm` in series between `net` and instance_name's pin on it."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0] == instance_name:
            assert net in words[1:5], (net, line)
            words[words.index(net, 1)] = f"{net}_x"
            lines[i] = " ".join(words) + f"\nRX_{instance_name} {net}_x {net} {ohm}"
            return "\n".join(lines) + "\n"
    raise AssertionError(f"{instance_name} not found")


def lone_rppd_ohm(tmp_path, condition):
    bias = params()
    lone = run(tmp_path / f"rppd_{condition.name}", f"""lone rppd of the reference's size
{chr(10).join(kit.lib_lines(condition))}
XR a 0 0 rppd w={bias["ref_res_w_um"]}u l={bias["ref_res_l_um"]}u b=0
VA a 0 1
.control
set num_threads=1
op
let r = -1 / i(va)
echo "r_ohm = $&r"
.endc
.end
""")
    return lone["r_ohm"]


def law_ratio(tmp_path, condition):
    bias = params()
    kelvin = condition.temp + 273.15
    return kelvin / 300.15 * bias["ref_res_tt_ohm"] / lone_rppd_ohm(tmp_path, condition)


def test_params_file_follows_sizing_file():
    sizing = ROOT / "sizing" / "input_stage.toml"
    made = params_text(load_sizes(sizing), "input_stage", "dibas params")
    lines = [line for line in made.splitlines() if line.startswith(".param")]
    committed = [line for line in (CELLS / PARAMS).read_text().splitlines()
                 if line.startswith(".param")]
    assert committed == lines
    for key in ("ref_ma", "ref_nx", "casc_ma", "rep_w_um", "rep_ng", "ref_res_w_um",
                "ref_res_l_um", "ref_res_tt_ohm", "standin_r_ohm", "standin_c_ff"):
        assert key in params(), key


@pytest.mark.parametrize("deck", DECKS)
def test_bench_without_params_file_fails(tmp_path, deck):
    with pytest.raises(RunFailed, match=r"Could not find include file .*input_stage_params"):
        bench(tmp_path, "bench", deck, params_text=None)


def _without_bias(text):
    return "".join(line for line in text.splitlines(keepends=True)
                   if not re.match(r"\.param input_stage_ref_ma ", line))


def _garbled(text):
    return text.replace("input_stage_ref_ma = ", "input_stage_ref_ma = 0.2.")


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("change", [_without_bias, _garbled], ids=["no_bias", "garbled"])
def test_bench_with_bad_params_fails(tmp_path, deck, change):
    # The benches have no value of their own to fall back on.
    text = (CELLS / PARAMS).read_text()
    assert change(text) != text
    with pytest.raises(RunFailed, match=r"input_stage_ref_ma"):
        bench(tmp_path, "bench", deck, params_text=change(text))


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
    # 0 and 1 are left out: the decks write them as unity gains, flags and the AC magnitude.
    values = {float(v) for v in params().values()} - {0.0, 1.0}
    assert values
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        assert _repeated(deck.read_text(), values) == [], deck.name


def test_repeated_value_is_found():
    deck = "title\nXQB vb vb 0 0 npn13G2 Nx=4\nBPTAT 0 vb I = 0.26m*temper\nVVG vg 0 1.05\n"
    found = [number for number, _ in _repeated(deck, {4.0, 0.26, 1.05})]
    assert found == ["4", "0.26", "1.05"]


def test_benches_share_bias_and_load():
    # From the supply to the last line before each deck's own part: one bias, one stand-in.
    blocks = {}
    for deck in DECKS:
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        start = text.index("* supply")
        end = min(at for at in (text.find(mark, start) for mark in ("* Copies", "* RF source"))
                  if at > 0)
        blocks[deck] = text[start:end]
    assert "FVB 0 vb VREF" in blocks["input_op"] and "GLP op 0 op 0" in blocks["input_op"]
    assert blocks["input_sp"] == blocks["input_op"]
    assert blocks["input_noise"] == blocks["input_op"]


def test_copies_carry_the_cascodes_current(tmp_path):
    # The copies beside the cell must carry what the cell's own cascodes carry.
    figures = bench(tmp_path, "bench", echo=SIDES)
    assert figures["id_casc_p_ma"] == pytest.approx(figures["id_dev_p"], rel=1e-6), figures
    assert figures["id_casc_n_ma"] == pytest.approx(figures["id_dev_n"], rel=1e-6), figures


def _lone_cascode(tmp_path, figures, side, condition=TT):
    """A lone cascode with the bench's source and drain voltages on that side: the VGS that
    carries the bench's drain current, and gm from a 1 mV step either way there."""
    cascode = instance("XM1" if side == "p" else "XM2")
    source = figures[f"vs{side}"]
    drain = source + figures[f"vds_{side}"]
    current = figures[f"id_casc_{side}_ma"] * 1e-3
    return run(tmp_path / f"lone_{side}", f"""lone sg13_lv_nmos at the bench's bias
{chr(10).join(kit.lib_lines(condition))}
XM d g s 0 sg13_lv_nmos w={cascode["w"]} l={cascode["l"]} ng={cascode["ng"]} rfmode=1
VS s 0 {source}
VD d 0 {drain}
VG g 0 0
.control
set num_threads=1
dc vg 0 1.6 0.1m
let id = -i(vd)
let vgs = v(g) - v(s)
meas dc vgs_lone find vgs when id={current}
let gm = deriv(id)
meas dc gm_lone find gm when id={current}
let vdsat = 2 * {current} / gm_lone
echo "vgs_lone_v = $&vgs_lone"
echo "vdsat_lone_v = $&vdsat"
.endc
.end
""")


def test_bench_vgs_and_margin_match_lone_cascode(tmp_path):
    figures = bench(tmp_path, "bench", echo=SIDES)
    for side in "pn":
        lone = _lone_cascode(tmp_path, figures, side)
        assert lone["vgs_lone_v"] == pytest.approx(figures[f"vgs_{side}"], abs=0.002), (
            side, lone, figures)
        margin = figures[f"vds_{side}"] - lone["vdsat_lone_v"]
        assert margin == pytest.approx(figures[f"margin_{side}"], abs=0.002), (side, lone, figures)
    assert figures["vgs_min_v"] == min(figures["vgs_p"], figures["vgs_n"])


def test_bench_vbc_matches_lone_hbt(tmp_path):
    # Lone npn13G2 of the same Nx, emitter at the bench's emitter voltage, collector at the
    # bench's VCE above it: the VBE that carries the bench's collector current, minus VCE, is
    # VBC. A swapped sense (VCB) or a collector taken from the wrong node misses by far more
    # than 1 mV.
    figures = bench(tmp_path, "bench", echo=SIDES)
    for side, name in (("p", "XQ1"), ("n", "XQ2")):
        emitter, vce = figures[f"ve{side}"], figures[f"vce_{side}"]
        lone = run(tmp_path / f"lone_{side}", f"""lone npn13G2 at the bench's current and VCE
{chr(10).join(kit.lib_lines(TT))}
XQ c b e 0 npn13G2 Nx={instance(name)["Nx"]}
VE e 0 {emitter}
VC c 0 {emitter + vce}
VB b 0 0
.control
set num_threads=1
dc vb 0.6 1.0 0.5m
let ic = -i(vc)
let vbe = v(b) - v(e)
meas dc vbe_lone find vbe when ic={figures[f"ic_{side}_ma"] * 1e-3}
let vbc_lone = vbe_lone - {vce}
echo "vbc_lone_v = $&vbc_lone"
.endc
.end
""")
        assert lone["vbc_lone_v"] == pytest.approx(figures[f"vbc_{side}"], abs=0.001), (
            side, lone, figures)


def test_bench_vce_is_supply_less_coil_drops(tmp_path):
    # Both coils carry only DC here, so VCE is VDD less two arm drops of a few mV.
    figures = bench(tmp_path, "bench", echo=SIDES)
    for side in "pn":
        assert TT.vdd - 0.02 < figures[f"vce_{side}"] < TT.vdd, (side, figures)
    assert figures["vce_min_v"] == min(figures["vce_p"], figures["vce_n"])


@pytest.mark.parametrize("condition", [
    TT, kit.BY_NAME["tt_125_1v20"],
    pytest.param(kit.CORNERS["slow_hot"], marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: at slow_hot each side carries 0.2954 and 0.2944 mA against ref_ma x law "
        "= 0.3517 mA, 16 % under the law and so past the case's 15 % floor: the base current "
        "of 1.10 uA drops 6.4 mV across the 5.8 kohm rppd base feed, which the diode does "
        "not have")))],
    ids=str)
def test_currents_follow_the_law(tmp_path, condition):
    ratio = law_ratio(tmp_path, condition)
    bias = params()
    figures = bench(tmp_path, "bench", condition=condition)
    for side in ("ic_p_ma", "ic_n_ma"):
        target = bias["ref_ma"] * ratio
        assert target * (1 - CURRENT_BELOW) < figures[side] < target, (side, target, figures)
    target = bias["casc_ma"] * ratio
    assert figures["id_casc_ma"] == pytest.approx(target, rel=CASCODE_WITHIN), (target, figures)


@pytest.mark.parametrize("nx", [(4, 1), (1, 4)])
def test_one_sided_currents(tmp_path, nx):
    # Only the netlist changes, as in a quarter-area fault: the diode is fed ref_ma whatever
    # the pair's Nx, and each side carries its share by area against the diode's ref_nx.
    ratio = law_ratio(tmp_path, TT)
    bias = params()
    figures = bench(tmp_path, "bench", cell=with_nx(nx))
    for side, count in zip(("ic_p_ma", "ic_n_ma"), nx):
        target = bias["ref_ma"] * ratio * count / bias["ref_nx"]
        assert target * (1 - CURRENT_BELOW) < figures[side] < target, (side, target, figures)
    assert figures["ic_p_ma"] / figures["ic_n_ma"] == pytest.approx(nx[0] / nx[1], rel=0.1)


@pytest.mark.parametrize("side", ["p", "n"])
def test_bench_picks_worse_side(tmp_path, side):
    # Resistors on one side, in turn either side: 200 ohm in the collector feed lowers VCE and
    # raises VBC, 100 ohm in the cascode's source return lowers VGS, and 400 ohm in its load
    # coil's arm lowers VDS and so the margin.
    other = "n" if side == "p" else "p"
    collector, source, drain = ("CP", "SP", "OP") if side == "p" else ("CN", "SN", "ON")
    text = with_series(netlist(), "XL2", collector, 200)
    text = with_series(text, "XL3", source, 100)
    text = with_series(text, "XL4", drain, 400)
    figures = bench(tmp_path, "bench", cell=text, echo=SIDES)
    for name, pick, figure in (("vce", min, "vce_min_v"), ("vbc", max, "vbc_max_v"),
                               ("vgs", min, "vgs_min_v"), ("margin", min, "vds_margin_min_v")):
        mine, theirs = figures[f"{name}_{side}"], figures[f"{name}_{other}"]
        assert abs(mine - theirs) > 0.02, (name, figures)
        assert pick(mine, theirs) == mine, (name, figures)
        assert figures[figure] == pytest.approx(mine, abs=1e-9), (name, figures)
