"""A fresh run of the nine tt conditions equals the committed tables (CI runs this; the full
27 are `make tables`)."""

import contextlib
import subprocess
import sys
from pathlib import Path

import pytest

from dibas import kit, tables

ROOT = Path(__file__).resolve().parent.parent
# Same kit, same ngspice: the runs repeat to the printed digits here. Another machine's
# arithmetic may move the last digits, so a value may differ by 0.1 % of itself, or by 1e-6 of
# the column's largest magnitude where it crosses zero (Cmu at high density, say).
REL, ABS_OF_COLUMN = 1e-3, 1e-6


def show(config, line, first):
    """Writes a line to the terminal past pytest's capture, so a long run shows its progress."""
    capture = config.pluginmanager.getplugin("capturemanager")
    reporter = config.pluginmanager.getplugin("terminalreporter")
    with capture.global_and_fixture_disabled() if capture else contextlib.nullcontext():
        if reporter is None:
            print(line, flush=True)
            return
        # under -q the dots carry no path, so the reporter does not end their line itself
        if first and not reporter.showfspath:
            reporter.write("\n")
        reporter.write_line(line)


@pytest.fixture(scope="module")
def fresh(tmp_path_factory, pytestconfig):
    out = tmp_path_factory.mktemp("tables")
    command = [sys.executable, "-m", "dibas", "characterise", "--conditions", "tt",
               "--jobs", "2", "--out", str(out), "--work", str(out / "work")]

    # stderr goes to a file, because a full pipe that nobody reads would stall the run
    lines = []
    with open(out / "stderr.txt", "w+") as errors:
        with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=errors,
                              text=True) as run:
            for line in run.stdout:
                lines.append(line)
                show(pytestconfig, line.rstrip("\n"), first=len(lines) == 1)
        errors.seek(0)
        assert run.returncode == 0, errors.read()
    assert "".join(lines).count("[") == 9    # a progress line per condition
    return out


@pytest.mark.parametrize("device", tables.DEVICES)
def test_fresh_tt_equals_committed(fresh, device):
    names = [c.name for c in kit.select(["tt"])]
    new = tables.load(fresh, device, names)
    old = tables.load(ROOT / "tables", device, names)
    assert len(new) == len(old) and [list(r) for r in new] == [list(r) for r in old]
    scale = {k: max(abs(r[k]) for r in old) for k, v in old[0].items() if isinstance(v, float)}
    for a, b in zip(new, old):
        for k, v in b.items():
            if k in scale:
                assert abs(a[k] - v) <= REL * max(abs(a[k]), abs(v)) + ABS_OF_COLUMN * scale[k], \
                    f"{device} {a['condition']} {k}: fresh {a[k]}, committed {v}"
            else:
                assert a[k] == v


def test_fresh_peaks_equal_committed(fresh):
    new = tables.read(fresh / tables.PEAK)
    old = [r for r in tables.read(ROOT / "tables" / tables.PEAK) if r["process"] == "tt"]
    assert len(new) == len(old)
    for a, b in zip(new, old):
        assert a["ft_peak_ghz"] == pytest.approx(b["ft_peak_ghz"], rel=REL)
        assert a["jc_peak_ma_um2"] == pytest.approx(b["jc_peak_ma_um2"], rel=REL)
