"""input_op bench: its figures against second simulations, and the side it picks.

The bench prints vce_min_v (the lower VCE of the two input HBTs), vbc_max_v (the higher VBC)
and the cascode's vgs_min_v; each is compared once with a lone device at the bench's bias,
and the picking of the worse side is run with unequal sides in both orders.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
SIDES = ("vce_p", "vce_n", "vbc_p", "vbc_n")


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


def _bench(tmp_path, name, nx=None):
    """Run input_op at tt on the schematic netlist, Q1/Q2 at nx = (p, n) if given, and
    print each side's VCE and VBC beside the bench's own figures."""
    bench = (ROOT / "benches" / "input_op.sp").read_text().splitlines()
    cell = (ROOT / "cells" / "input_stage.spice").read_text()
    if nx:
        for q, n in zip(("XQ1", "XQ2"), nx):
            cell, k = re.subn(rf"^({q} .*\bNx=)\d+", rf"\g<1>{n}", cell, flags=re.M)
            assert k == 1, f"{q} not found in cells/input_stage.spice"
    body = "\n".join(bench[1:])
    extra = "".join(f'echo "{s}_v = $&{s}"\n' for s in SIDES)
    assert body.count(".endc") == 1
    body = body.replace(".endc", extra + ".endc")
    # Same order as signoff: title, models/.temp/.param, cell, then the bench body.
    deck = bench[0] + "\n" + MODELS_TT + cell + "\n" + body + "\n"
    d = tmp_path / name
    d.mkdir()
    return _ngspice(d, deck)


def _lone(tmp_path, name, deck):
    d = tmp_path / name
    d.mkdir()
    return _ngspice(d, deck)


def test_bench_vgs_matches_lone_device(tmp_path):
    b = _bench(tmp_path, "bench")
    for k in ("vce_min_v", "vbc_max_v", "vgs_min_v", "vds_min_v", "ic_ma"):
        assert k in b and math.isfinite(b[k]), (k, b)
    assert b["ic_ma"] > 0
    # Lone cascode: source at the bench's collector voltage (emitter is 0 V through its
    # inductor) with bulk at 0, so the body effect matches; drain at source + VDS; sweep
    # the gate and read where the drain current equals the bench's ic.
    vs = b["vce_min_v"]
    est = _lone(tmp_path, "lone", f"""lone sg13_lv_nmos at the bench's bias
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
""")["vgs_est_v"]
    assert est == pytest.approx(b["vgs_min_v"], rel=0.10), (est, b)


def test_bench_vbc_matches_lone_hbt(tmp_path):
    # Lone npn13G2 of the same Nx, emitter at 0, collector held at the bench's VCE: the
    # VBE that carries the bench's collector current, minus VCE, is VBC. A swapped sense
    # (VCB) or a collector taken from the wrong node would miss by far more than 20 mV.
    b = _bench(tmp_path, "bench")
    nx = int(re.search(r"^XQ1 .*\bNx=(\d+)", (ROOT / "cells" / "input_stage.spice").read_text(),
                       re.M).group(1))
    est = _lone(tmp_path, "lone", f"""lone npn13G2 at the bench's collector current and VCE
{MODELS_TT}
XQ c b 0 0 npn13G2 Nx={nx}
VC c 0 {b["vce_min_v"]}
VB b 0 0
.control
set num_threads=1
dc vb 0.6 1.0 0.5m
let ic = -i(vc)
meas dc vbe_est find v(b) when ic={b["ic_ma"] * 1e-3}
let vbc_est = vbe_est - {b["vce_min_v"]}
echo "vbc_est_v = $&vbc_est"
.endc
.end
""")["vbc_est_v"]
    assert b["vbc_max_v"] > 0, b  # the stacked cascode saturates the HBT (DR11): VBC > 0
    assert est == pytest.approx(b["vbc_max_v"], abs=0.02), (est, b)


@pytest.mark.parametrize("nx", [(4, 1), (1, 4)])
def test_bench_picks_worse_side(tmp_path, nx):
    # Unequal sides (one HBT at a quarter of the other's area), in both orders: the bench
    # must report the lower VCE and the higher VBC, whichever side holds them.
    b = _bench(tmp_path, "bench", nx)
    assert abs(b["vce_p_v"] - b["vce_n_v"]) > 0.01, b
    assert abs(b["vbc_p_v"] - b["vbc_n_v"]) > 0.01, b
    assert b["vce_min_v"] == pytest.approx(min(b["vce_p_v"], b["vce_n_v"]), abs=1e-9), b
    assert b["vbc_max_v"] == pytest.approx(max(b["vbc_p_v"], b["vbc_n_v"]), abs=1e-9), b
