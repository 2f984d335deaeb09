"""input_prove: the errors it prints, the worst device it names, and the runs it refuses."""

import importlib.util
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from dibas import kit, spice

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "input_prove.py"

_spec = importlib.util.spec_from_file_location("input_prove", SCRIPT)
prove = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(prove)

MEASURED = {"gain_db": 10.0, "nf_db": 4.0, "ic_p_ma": 1.0, "ic_n_ma": 1.0, "id_casc_ma": 0.5}


@pytest.fixture(autouse=True)
def other_kit_named(monkeypatch):
    # signoff names the kit's models and OSDI files by path, so $PDK must not matter.
    monkeypatch.setenv("PDK", "nokit")


def _signoff_env(tmp_path, corner="tt", netlist=None):
    """What signoff hands a command bench: the header with the corner's models and the
    project's [spice] includes, the cell's netlist, a run folder and the .spiceinit."""
    condition = kit.CORNERS[corner]
    config = tomllib.loads((ROOT / "signoff" / "frontend_diff.toml").read_text())
    names = dict(config["vars"])
    includes = [ROOT / re.sub(r"\$(\w+)", lambda m: names[m.group(1)], entry)
                for entry in config["spice"]["include"]]
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f"* {corner}", *kit.lib_lines(condition), ".option seed=1",
                                 *(f'.include "{path}"' for path in includes)]) + "\n")

    init = tmp_path / "spice"
    init.mkdir()
    (init / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
         *kit.spiceinit_lines()]) + "\n")

    sections = kit.PROCESSES[condition.process]
    return dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=condition.process,
                SIGNOFF_TEMP=str(condition.temp), SIGNOFF_VDD=str(condition.vdd),
                SIGNOFF_RES=sections["res"].split("_")[1],
                SIGNOFF_CAP=sections["cap"].split("_")[1],
                SIGNOFF_HBT=sections["hbt"].split("_")[1], SIGNOFF_SEED="",
                SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist or ROOT / "cells" / "input_stage.spice"),
                SIGNOFF_DIR=str(tmp_path / "run"), SPICE_USERINIT_DIR=str(init),
                OMP_NUM_THREADS="1")


def _figures(lines):
    out = {}
    for line in lines:
        match = spice.VALUE.match(line)
        if match:
            assert spice.NUMBER.match(match.group(2)), line
            out[match.group(1)] = float(match.group(2))
    return out


def _canned(monkeypatch, stdout, code=0, stderr=""):
    def run(command, **_):
        return subprocess.CompletedProcess(command, code, stdout, stderr)
    monkeypatch.setattr(prove.subprocess, "run", run)


# ---- the worst device ----------------------------------------------------------------------

@pytest.mark.parametrize("ic_p, id_casc, worst", [(1.10, 0.525, "ic_p"),
                                                  (1.05, 0.55, "id_casc")])
def test_worst_device_either_order(ic_p, id_casc, worst):
    predicted = dict(MEASURED, ic_p_ma=ic_p, ic_n_ma=0.98, id_casc_ma=id_casc)
    error, device = prove.bias_error(predicted, MEASURED)
    assert device == worst
    assert error == pytest.approx(10.0)


def test_worst_device_below_the_measured_current():
    predicted = dict(MEASURED, ic_n_ma=0.85)
    assert prove.bias_error(predicted, MEASURED) == (pytest.approx(15.0), "ic_n")


def test_zero_measured_current_fails():
    with pytest.raises(SystemExit, match="id_casc_ma = 0"):
        prove.bias_error(MEASURED, dict(MEASURED, id_casc_ma=0.0))


# ---- the printed errors ----------------------------------------------------------------------

@pytest.mark.parametrize("predicted, printed", [(11.5, "1.5"), (11.51, "1.51"),
                                                (8.5, "1.5"), (8.49, "1.51")])
def test_error_at_and_past_the_limit(predicted, printed):
    # The row judges 1.5 dB; the script prints the error as it is, either side of ngspice.
    source = dict(MEASURED, gain_db=predicted, nf_db=MEASURED["nf_db"] + predicted - 10.0)
    lines = prove.report(source, MEASURED, MEASURED)
    assert f"gain_error_db = {printed}" in lines
    assert f"nf_error_db = {printed}" in lines
    assert "gain_error_typical_db = 0" in lines


def test_report_names_every_pair():
    typical = dict(MEASURED, gain_db=12.0, id_casc_ma=0.6)
    figures = _figures(prove.report(MEASURED, typical, MEASURED))
    for figure, (_, unit) in prove.FIGURES.items():
        for kind in ("predicted", "typical", "ngspice"):
            assert f"{figure}_{kind}_{unit}" in figures
    assert figures["gain_typical_db"] == 12.0
    assert figures["gain_error_typical_db"] == pytest.approx(2.0)
    assert figures["bias_error_typical_pct"] == pytest.approx(20.0)
    assert figures["bias_error_pct"] == 0


# ---- the prediction's output -----------------------------------------------------------------

PREDICT = "\n".join(f"{k} = {v}" for k, v in dict(MEASURED, s11_max_db=-12.0).items()) + "\n"


def test_prediction_read(monkeypatch, tmp_path):
    _canned(monkeypatch, PREDICT)
    assert prove.predict("tt", "params.spice", tmp_path, typical=False) == MEASURED
    assert (tmp_path / "predict.log").read_text() == PREDICT


@pytest.mark.parametrize("typical", [False, True])
def test_prediction_without_a_figure_fails(monkeypatch, tmp_path, typical):
    _canned(monkeypatch, re.sub(r"^nf_db = .*\n", "", PREDICT, flags=re.M))
    with pytest.raises(SystemExit, match="gives no nf_db"):
        prove.predict("tt", "params.spice", tmp_path, typical)


@pytest.mark.parametrize("line", ["gain_db = 10.0 dB", "gain_db = nan", "gain: 10.0",
                                  "nf_db = 4.0"])
def test_prediction_with_an_unread_line_fails(monkeypatch, tmp_path, line):
    _canned(monkeypatch, PREDICT + line + "\n")
    with pytest.raises(SystemExit, match="not `name = number`|printed twice"):
        prove.predict("tt", "params.spice", tmp_path, typical=False)


def test_failing_prediction_fails(monkeypatch, tmp_path):
    _canned(monkeypatch, "", code=1, stderr="dibas: no params file params.spice\n")
    with pytest.raises(SystemExit, match="exited with 1: dibas: no params file"):
        prove.predict("tt", "params.spice", tmp_path, typical=True)


# ---- ngspice's output ------------------------------------------------------------------------

SP_OUTPUT = "Circuit: input_stage S11\ns11_max_db = -12.5\ns11_24_db = -20.1\ngain_db = 9.75\n"


def test_bench_figures_read(monkeypatch, tmp_path):
    _canned(monkeypatch, SP_OUTPUT)
    assert prove.simulate("input_sp", "header.spice", "cells.spice", tmp_path) == {
        "gain_db": 9.75}
    deck = (tmp_path / "input_sp" / "run.sp").read_text().splitlines()
    bench = (ROOT / "benches" / "input_sp.sp").read_text().splitlines()
    assert deck[:3] == [bench[0], '.include "header.spice"', '.include "cells.spice"']
    assert deck[3:] == bench[1:]


@pytest.mark.parametrize("bench, output, missing", [
    ("input_sp", SP_OUTPUT.replace("gain_db", "gain_24_db"), "gain_db"),
    ("input_noise", "nf_max_db = 4.5\n", "nf_db"),
    ("input_op", "ic_p_ma = 1.0\nid_casc_ma = 0.5\n", "ic_n_ma"),
])
def test_bench_without_a_figure_fails(monkeypatch, tmp_path, bench, output, missing):
    _canned(monkeypatch, output)
    with pytest.raises(SystemExit, match=f"{bench} gives no {missing}"):
        prove.simulate(bench, "header.spice", "cells.spice", tmp_path)


@pytest.mark.parametrize("output, reason", [
    (SP_OUTPUT.replace("9.75", "nan"), "ngspice reports"),
    (SP_OUTPUT.replace("9.75", "$&gain"), "not a number"),
    (SP_OUTPUT + "gain_db = 9.70\n", "printed twice"),
    (SP_OUTPUT + "Error: the sweep has no point at 24 GHz\n", "ngspice reports"),
])
def test_garbled_bench_output_fails(monkeypatch, tmp_path, output, reason):
    _canned(monkeypatch, output)
    with pytest.raises(SystemExit, match=reason):
        prove.simulate("input_sp", "header.spice", "cells.spice", tmp_path)


def test_failing_ngspice_run_fails(monkeypatch, tmp_path):
    # The cell with a port short of what the benches connect: ngspice stops on it.
    netlist = (ROOT / "cells" / "input_stage.spice").read_text()
    broken = tmp_path / "input_stage.spice"
    broken.write_text(netlist.replace(".subckt input_stage EP EN", ".subckt input_stage EP", 1))
    env = _signoff_env(tmp_path, netlist=broken)
    monkeypatch.setenv("SPICE_USERINIT_DIR", env["SPICE_USERINIT_DIR"])
    with pytest.raises(SystemExit, match="input_op: ngspice"):
        prove.simulate("input_op", env["SIGNOFF_HEADER"], broken, Path(env["SIGNOFF_DIR"]))
    assert (tmp_path / "run" / "input_op" / "run.log").is_file()


# ---- what signoff hands it -------------------------------------------------------------------

def test_params_file_found(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text('.lib models.lib mos_tt\n.include "models/inductors.spice"\n'
                      '.include "build/wide/cells/input_stage_params.spice"\n')
    assert prove.params_file(header) == "build/wide/cells/input_stage_params.spice"


@pytest.mark.parametrize("includes", [[], ["a/input_stage_params.spice",
                                           "b/input_stage_params.spice"]])
def test_params_file_not_single_fails(tmp_path, includes):
    header = tmp_path / "header.spice"
    header.write_text("".join(f".include {path}\n" for path in ["models/inductors.spice",
                                                                  *includes]))
    with pytest.raises(SystemExit, match=f"includes {len(includes)} files"):
        prove.params_file(header)


def test_missing_header_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read the header"):
        prove.params_file(tmp_path / "header.spice")


@pytest.mark.parametrize("key, value", [("SIGNOFF_CORNER", "typical"),
                                        ("SIGNOFF_TEMP", "125"), ("SIGNOFF_VDD", "1.08"),
                                        ("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_HBT", "wcs"),
                                        ("SIGNOFF_VDD", "")])
def test_corner_unlike_dibas_fails(tmp_path, key, value):
    env = dict(_signoff_env(tmp_path), **{key: value})
    with pytest.raises(SystemExit, match="corner"):
        prove.check_corner(env)


@pytest.mark.parametrize("corner, process, temp, vdd, passives", [
    ("tt", "tt", "27", "1.2", "typ"), ("slow_hot", "ss", "125", "1.08", "wcs"),
    ("fast_cold", "ff", "-40", "1.32", "bcs")])
def test_corner_as_signoff_gives_it(corner, process, temp, vdd, passives):
    # the environment that signoff gives the command at these corners
    env = {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temp,
           "SIGNOFF_VDD": vdd, "SIGNOFF_RES": passives, "SIGNOFF_CAP": passives,
           "SIGNOFF_HBT": passives}
    assert prove.check_corner(env) == corner


def test_outside_signoff_fails():
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER is not set"):
        prove.main({})


# ---- one real run ------------------------------------------------------------------------------

def test_real_run_at_tt(tmp_path):
    env = _signoff_env(tmp_path)
    start = time.monotonic()
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    took = time.monotonic() - start
    assert done.returncode == 0, done.stderr
    figures = _figures(done.stdout.splitlines())
    for name in ("gain_error_db", "nf_error_db", "bias_error_pct", "gain_error_typical_db",
                 "nf_error_typical_db", "bias_error_typical_pct"):
        assert math.isfinite(figures[name]) and figures[name] >= 0, name
    assert figures["gain_error_db"] == pytest.approx(
        abs(figures["gain_predicted_db"] - figures["gain_ngspice_db"]), abs=1e-6)
    print(f"input_prove at tt took {took:.0f} s")
