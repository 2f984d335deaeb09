"""npn13G2 table at tt_27_1v20: fT, VBE and the noise parameters against second calculations."""

import math
import os
import re
from pathlib import Path

import pytest

from dibas import kit, spice
from dibas.characterise import hbt

TT = kit.CORNERS["tt"]
K, Q = 1.380649e-23, 1.602176634e-19


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    # a short grid: the lowest density, the input pair's 1 mA/um^2 and 10 mA/um^2
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(hbt, "JC_TARGETS", (0.1, 1.0, 10.0))
        mp.setattr(hbt, "vce_grid", lambda cond: [0.5, cond.vdd])
        return hbt.characterise(TT, tmp_path_factory.mktemp("hbt"))


def pick(rows, nx, vce, jc):
    found = [r for r in rows if r["nx"] == nx and r["vce_v"] == vce
             and abs(math.log(r["jc_ma_um2"] / jc)) < 0.05]
    assert len(found) == 1, f"{len(found)} rows at Nx {nx}, VCE {vce}, Jc {jc}"
    return found[0]


def test_grid_and_columns(rows):
    assert all(list(r) == hbt.COLUMNS for r in rows)
    assert len(rows) == 2 * 2 * 3


@pytest.mark.parametrize("nx, jc, rel", [(4, 1.0, 0.03), (1, 10.0, 0.15)])
def test_ft_against_gm_over_capacitance(rows, nx, jc, rel):
    # f |h21| at 10 GHz against the quasi-static gm / (2 pi (Cpi + Cmu)) from the same
    # operating point (gm and the capacitances at 100 MHz). They agree within 2 % at the
    # input pair's 1 mA/um^2; at 10 mA/um^2 the quasi-static figure reads 11 % low (run
    # 2026-12-22), the 10 GHz reading holding what the 100 MHz capacitances do not. Either
    # bound is far inside a factor of 2 or a swapped capacitance.
    r = pick(rows, nx, TT.vdd, jc)
    quasi = r["gm_ms"] * 1e-3 / (2 * math.pi * (r["cpi_ff"] + r["cmu_ff"]) * 1e-15) / 1e9
    assert r["ft_ghz"] == pytest.approx(quasi, rel=rel)


def kit_is_nf():
    text = (Path(os.environ["PDK_ROOT"]) / kit.KIT / "libs.tech/ngspice/models/sg13g2_hbt_mod.lib").read_text(errors="replace")
    block = text[text.index(".model npn13G2_NX_vbic"):]
    is_ = float(re.search(r"\+\s*is\s*=\s*'([0-9.Ee+-]+)\*\(Nx\*0.25\)", block).group(1))
    nf = float(re.search(r"\+\s*nf\s*=\s*([0-9.]+)", block).group(1))
    return is_, nf


def test_vbe_against_saturation_current(rows):
    # At 0.1 mA/um^2 VBE = NF kT/q ln(Ic / IS) with the kit's IS (4.81e-17 A at Nx = 4,
    # scaled with Nx) and NF, at 300.15 K. VBIC's Early charge term (VER 5.3 V) lowers Ic by
    # about 14 % at this VBE, 3.5 mV; a factor of 2 in IS or Ic is 18 mV, so 6 mV catches it.
    is4, nf = kit_is_nf()
    for nx in (1, 4):
        r = pick(rows, nx, TT.vdd, 0.1)
        hand = nf * K * (TT.temp + 273.15) / Q * math.log(r["ic_ma"] * 1e-3 / (is4 * nx / 4))
        assert r["vbe_v"] == pytest.approx(hand, abs=6e-3)
        assert r["vbe_v"] > hand   # the Early term raises VBE, never lowers it


def direct_noise_figure(folder, r, zs):
    """NF (dB, source at 290 K) of the row's bias point behind a physical source zs, from a
    .noise run with a noisy source resistor and an ac run for the source's own part."""
    nx = int(r["nx"])
    lines = ["direct noise figure"] + kit.lib_lines(TT) + [
        f"VF f 0 dc {r['vbe_v']:.6f}", "LF f b 1m", "CK b t 1n",
        f"RS t s {zs.real:.6g}", f"VS s2 0 dc 0 ac 1", f"VC c 0 dc {r['vce_v']}",
        f"XQ c b 0 0 npn13G2 Nx={nx}", "HO o 0 VC 1"]
    w = 2 * math.pi * hbt.F_RF
    lines.append(f"LS s s2 {zs.imag / w:.6g}" if zs.imag > 0 else "VSHORT s s2 0")
    lines += [".control", "set num_threads=1",
              f"noise v(o) VS lin 1 {hbt.F_RF:g} {hbt.F_RF:g}", "let sout = onoise_spectrum",
              "print sout", f"ac lin 1 {hbt.F_RF:g} {hbt.F_RF:g}", "let tr = mag(i(vc))",
              "print tr", "quit", ".endc", ".end"]
    got = dict(spice.run(spice.write_deck(folder, "nf", "\n".join(lines))))
    t = TT.temp + 273.15
    f_sim = got["sout"] ** 2 / (4 * K * t * zs.real * got["tr"] ** 2)
    return 10 * math.log10(1 + (f_sim - 1) * t / 290.0)


@pytest.mark.parametrize("zs", [complex(50, 0), complex(50, 50), complex(200, 100)])
def test_noise_parameters_against_a_noisy_source(rows, tmp_path, zs):
    # F = Fmin + Rn / Gs |Ys - Yopt|^2 from the table's per-unit columns, against a second
    # simulation with a physical source; the inductive sources test the sign of Bopt.
    r = pick(rows, 4, TT.vdd, 1.0)
    nx = r["nx"]
    ys = 1 / zs
    yopt = complex(r["gopt_ms_unit"], r["bopt_ms_unit"]) * 1e-3 * nx
    rn = r["rn_ohm_unit"] / nx
    f = 10 ** (r["nfmin_db"] / 10) + rn / ys.real * abs(ys - yopt) ** 2
    assert 10 * math.log10(f) == pytest.approx(direct_noise_figure(tmp_path, r, zs), abs=0.05)


def test_noise_fit_recovers_known_parameters():
    # Four terminations and a made-up device (Gu, Rn, Ycor): the fit must give them back.
    gu, rn, ycor = 2e-4, 80.0, complex(1e-3, 3e-3)
    y11, y21 = complex(1e-3, 4e-3), complex(0.01, -2e-3)
    n0 = 4 * K * 290
    ys_list = hbt.termination_ys(4)
    s = [(n0 * gu + n0 * rn * abs(ys + ycor) ** 2) * abs(y21 / (y11 + ys)) ** 2 for ys in ys_list]
    nfmin, rn_got, gopt, bopt, params = hbt.noise_parameters(y11, y21, ys_list, s)
    assert rn_got == pytest.approx(rn, rel=1e-9) and bopt == pytest.approx(-ycor.imag, rel=1e-9)
    assert gopt == pytest.approx(math.sqrt(gu / rn + ycor.real ** 2), rel=1e-9)
    assert 10 ** (nfmin / 10) == pytest.approx(1 + 2 * rn * (ycor.real + gopt), rel=1e-9)
    assert hbt.noise_factor(params, 0.02) == pytest.approx(1 + (gu + rn * abs(0.02 + ycor) ** 2) / 0.02)


def test_vbe_lookup_takes_the_rising_side():
    vbe = [0.7, 0.8, 0.9, 1.0]
    assert hbt.vbe_for(vbe, [1e-6, 1e-5, 1e-4, 5e-5], 1e-5) == pytest.approx(0.8)
    assert hbt.vbe_for(vbe, [1e-6, 1e-5, 1e-4, 5e-5], 1e-3) is None
    assert hbt.vbe_for(vbe, [1e-6, 1e-5, 1e-4, 5e-5], 1e-7) is None   # below the sweep
    # log-linear between points: a decade per 100 mV puts 1e-5 x sqrt(10) half way
    assert hbt.vbe_for(vbe, [1e-6, 1e-5, 1e-4, 1e-3], 10 ** -4.5) == pytest.approx(0.85)
