"""input_stage operating point: vce_min and the bench's cascode VGS against a lone device."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dibas.measure import vce_min

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")  # empty: the .spiceinit check below fails with its path
NGSPICE_DIR = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS_TT = """.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


def test_vce_min_picks_lower_side():
    assert vce_min(0.2, 0.3) == 0.2
    assert vce_min(0.3, 0.2) == 0.2


@pytest.mark.parametrize("bad", [None, "0.2", float("nan"), float("inf"), True, "garbled"])
def test_vce_min_rejects_garbled(bad):
    with pytest.raises(ValueError):
        vce_min(bad, 0.2)
    with pytest.raises(ValueError):
        vce_min(0.2, bad)


def _ngspice(tmp_path, deck):
    # Fail, not skip: a missing simulator must not pass as a green test.
    exe = shutil.which("ngspice")
    assert exe, "ngspice not found on PATH"
    init = NGSPICE_DIR / ".spiceinit"
    assert init.is_file(), f"IHP .spiceinit not found at {init}"
    shutil.copy(init, tmp_path / ".spiceinit")
    (tmp_path / "run.sp").write_text(deck)
    # .spiceinit finds models and OSDI through $PDK, which may name another kit here.
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    res = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=300)
    out = res.stdout + res.stderr
    assert res.returncode == 0, out
    assert not re.search(r"^\s*error", out, re.I | re.M), out
    figs = {}
    for name, val in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", out, re.M):
        try:
            figs[name] = float(val)
        except ValueError:
            pass
    return figs


def _bench_tt(tmp_path):
    bench = (ROOT / "benches" / "input_op.sp").read_text().splitlines()
    cell = (ROOT / "cells" / "input_stage.spice").read_text()
    # Same order as signoff: title, models/.temp/.param, cell, then the bench body.
    deck = bench[0] + "\n" + MODELS_TT + cell + "\n" + "\n".join(bench[1:]) + "\n"
    d = tmp_path / "bench"
    d.mkdir()
    return _ngspice(d, deck)


def test_bench_vgs_matches_lone_device(tmp_path):
    b = _bench_tt(tmp_path)
    for k in ("vce_min_v", "vgs_min_v", "vds_min_v", "ic_ma"):
        assert k in b and math.isfinite(b[k]), (k, b)
    assert b["ic_ma"] > 0
    # Lone cascode: source at the bench's collector voltage (emitter is 0 V through its
    # inductor) with bulk at 0, so the body effect matches; drain at source + VDS; sweep
    # the gate and read where the drain current equals the bench's ic.
    vs = b["vce_min_v"]
    deck = f"""lone sg13_lv_nmos at the bench's bias
{MODELS_TT}
XM d g s 0 sg13_lv_nmos w=2u l=0.13u ng=2
VS s 0 {vs}
VD d 0 {vs + b["vds_min_v"]}
VG g 0 0
.control
set num_threads=1
dc vg 0 1.5 1m
let id = -i(vd)
let vgs = v(g) - v(s)
meas dc vgs_est find vgs when id={b["ic_ma"] * 1e-3}
echo "vgs_est_v = $&vgs_est"
.endc
.end
"""
    d = tmp_path / "lone"
    d.mkdir()
    est = _ngspice(d, deck)["vgs_est_v"]
    assert est == pytest.approx(b["vgs_min_v"], rel=0.10), (est, b)
