"""npn13G2 by collector current density, at Nx = 1 and 4, over VCE, at one condition.

Per Nx, one ngspice run sweeps VBE at each VCE (one device per VCE on a shared base source)
and gives Ic(VBE); the VBE of each target density is read off it, log-linear between sweep
points, on the rising side of the sweep only. (Forcing the emitter current instead gave no
operating point for a few hundred devices at once: Newton failed from every start tried.)
Then small-signal decks of CHUNK points each hold one group of devices at each (VCE, VBE)
point, each on its own sources, and run op, one ac sweep and one noise analysis:
  - op: Ic and Ib;
  - ac at 100 MHz with the base driven (copy a) and with the collector driven (copy b): the
    Y parameters give gm = Re y21, go = Re y22, Cmu = -Im y12 / w, Cpi = Im y11 / w - Cmu and
    Cout = Im y22 / w, the collector's capacitance with base, emitter and substrate
    AC-grounded (the collector-substrate junction, Cmu, and Cmu's current that rb turns into
    gm current, so it grows with the current). At high density the quasi-saturated collector
    makes -Im y12 negative, and the table keeps that sign;
  - ac at 10 GHz: fT = f |h21| = f |y21 / y11| (|h21| = 1 reads about 20 % high in ngspice);
  - ac at 24 GHz: rb = Re(1 / y11) with the collector shorted (it holds the emitter's part
    too), and the Y parameters for the noise parameters;
  - noise at 24 GHz: four copies, each base behind a noiseless termination Ys; the collector's
    short-circuit noise current S_t of each gives Sii + |Ys|^2 See + 2 Re(Ys* Sie) =
    S_t |(y11 + Ys) / y21|^2, four equations for the input-referred sources (in, en) and their
    correlation, from which NFmin, Rn, Gopt and Bopt follow, with the source at 290 K (DR12).
    Every copy's collector current is summed into one output, and one noise analysis with a
    summary at its one frequency gives each device's part of it; a copy's S_t is the sum of
    its devices' parts (the copies share no node but the summing one, which loads none).
The density counts one emitter unit as 0.07 x 0.9 um^2 (UNIT_UM2); the table's jc is the
simulated Ic over Nx units, not the target. A target that the sweep does not reach below its
top VBE is left out of the table, and the row count says so.
"""

import math
import re

import numpy as np

from dibas import kit as kitmod
from dibas import spice

UNIT_UM2 = 0.07 * 0.9
NXS = (1, 4)
JC_TARGETS = tuple(float(x) for x in np.geomspace(0.1, 60.0, 20))   # mA/um^2
F_LOW, F_FT, F_RF = 100e6, 10e9, 24e9
AC_POINTS = round((F_RF - F_LOW) / F_LOW) + 1     # a 100 MHz grid from F_LOW to F_RF
K = 1.380649e-23
T0 = 290.0
# Noise terminations per emitter unit (G, B in mS): two real, two with either sign of B, so
# that the four equations separate the real and imaginary parts of the correlation.
TERMINATIONS = ((1.0, 0.0), (10.0, 0.0), (3.0, 8.0), (3.0, -8.0))
# DC feed and AC coupling of the noise copies: open and short at 24 GHz.
BIG_L, BIG_C = 1e-3, 1e-9
# Points per small-signal deck: Newton's cost grows faster than the device count, and at
# 125 C every deck needs gmin stepping; five points a deck ran fastest (fast_hot, Nx = 1:
# 12.6 s against 23 s for twenty and 20 s for one).
CHUNK = 5
VBE_SWEEP = (0.3, 1.25, 0.002)

COLUMNS = ["condition", "process", "temp_c", "vdd_v", "nx", "vce_v", "jc_ma_um2", "ic_ma",
           "ib_ua", "beta", "vbe_v", "gm_ms", "go_us", "ft_ghz", "cpi_ff", "cmu_ff", "cout_ff",
           "rb_ohm", "nfmin_db", "rn_ohm_unit", "gopt_ms_unit", "bopt_ms_unit"]


def vce_grid(cond):
    """VCE from 0.2 V up to the condition's supply."""
    return [0.2, 0.3, 0.5, 0.8, cond.vdd]


def dc_deck(cond, nx, vces, kit=kitmod.KIT):
    lines = [f"npn13G2 Nx={nx} Ic(VBE) at each VCE, {cond.name}"] + kitmod.lib_lines(cond, kit)
    lines.append(f"VB b 0 dc {VBE_SWEEP[0]}")
    for k, vce in enumerate(vces):
        lines += [f"VC{k} c{k} 0 dc {vce}", f"XQ{k} c{k} b 0 0 npn13G2 Nx={nx}"]
    lines += [".control", "set num_threads=1",
              f"dc VB {VBE_SWEEP[0]} {VBE_SWEEP[1]} {VBE_SWEEP[2]}", "write dc.raw all",
              "quit", ".endc", ".end"]
    return "\n".join(lines)


def vbe_for(vbe, ic, target):
    """VBE at which the swept Ic first reaches `target`, log-linear between sweep points;
    None where the sweep does not reach it."""
    ic = np.asarray(ic)
    ok = np.nonzero(ic >= target)[0]
    if len(ok) == 0 or ok[0] == 0:
        return None
    j = ok[0]
    l0, l1 = math.log(max(ic[j - 1], 1e-30)), math.log(ic[j])
    return float(vbe[j - 1] + (vbe[j] - vbe[j - 1]) * (math.log(target) - l0) / (l1 - l0))


def termination_ys(nx):
    return [complex(g, b) * 1e-3 * nx for g, b in TERMINATIONS]


def ac_deck(cond, nx, points, kit=kitmod.KIT, starts=None):
    """One group of devices per (vce, vbe) point: copies a and b for the Y parameters, and
    one noise copy per termination. `starts` gives each point's thermal-node voltage (the
    temperature rise) from the sweep, set as a nodeset on every device of the point: from a
    cold start Newton failed at 125 C for a few hundred self-heating devices at once."""
    w = 2 * math.pi * F_RF
    lines = [f"npn13G2 Nx={nx} small signal and noise, {cond.name}"] + kitmod.lib_lines(cond, kit)
    for p, (vce, vbe) in enumerate(points):
        lines += [f"VBa{p} ba{p} 0 dc {vbe:.6f} ac 1", f"VCa{p} ca{p} 0 dc {vce} ac 0",
                  f"XQa{p} ca{p} ba{p} 0 0 npn13G2 Nx={nx}",
                  f"VBb{p} bb{p} 0 dc {vbe:.6f} ac 0", f"VCb{p} cb{p} 0 dc {vce} ac 1",
                  f"XQb{p} cb{p} bb{p} 0 0 npn13G2 Nx={nx}"]
        for t, ys in enumerate(termination_ys(nx)):
            n = f"n{p}_{t}"
            lines += [f"VF{n} f{n} 0 dc {vbe:.6f}", f"LF{n} f{n} b{n} {BIG_L}",
                      f"CK{n} b{n} t{n} {BIG_C}",
                      f"RT{n} t{n} s{n} {1 / ys.real:.6g} noisy=0",
                      f"VS{n} s{n} 0 dc 0 ac {1 if n == 'n0_0' else 0}",
                      f"VC{n} c{n} 0 dc {vce}", f"XQ{n} c{n} b{n} 0 0 npn13G2 Nx={nx}",
                      f"FO{n} 0 out VC{n} 1"]
            if ys.imag > 0:
                lines.append(f"CT{n} t{n} 0 {ys.imag / w:.6g}")
            elif ys.imag < 0:
                lines.append(f"LT{n} t{n} 0 {-1 / (ys.imag * w):.6g}")
        if starts is not None:
            tags = [f"a{p}", f"b{p}"] + [f"n{p}_{t}" for t in range(len(TERMINATIONS))]
            lines += [f".nodeset v(xq{tag}.t)={starts[p]:.6g}" for tag in tags]
    # The noise copies' collector currents meet in one noiseless 1 ohm load.
    # One ac sweep on a 100 MHz grid holds F_LOW, F_FT and F_RF: each analysis in ngspice
    # solves its own operating point, and that costs more than the 240 frequencies.
    # Only the sources' currents are written: the whole sweep of every node is a gigabyte
    # over the 27 conditions.
    currents = " ".join(f"i({v}{p})" for p in range(len(points))
                        for v in ("vba", "vca", "vbb", "vcb"))
    lines += ["ROUT out 0 1 noisy=0", ".control", "set num_threads=1", "op",
              f"write op.raw {currents}",
              f"ac lin {AC_POINTS} {F_LOW:g} {F_RF:g}", f"write ac.raw {currents}"]
    lines += [f"noise v(out) VSn0_0 lin 1 {F_RF:g} {F_RF:g} 1", "write noise.raw all",
              "quit", ".endc", ".end"]
    return "\n".join(lines)


def noise_parameters(y11, y21, ys_list, s_out):
    """NFmin (dB), Rn (ohm), Gopt and Bopt (S) at 290 K from the short-circuit output noise
    S_t (A^2/Hz) behind each termination Ys_t."""
    a, rhs = [], []
    for ys, s in zip(ys_list, s_out):
        a.append([1.0, abs(ys) ** 2, 2 * ys.real, 2 * ys.imag])
        rhs.append(s * abs((y11 + ys) / y21) ** 2)
    sii, see, re_c, im_c = np.linalg.solve(np.array(a), np.array(rhs))
    n0 = 4 * K * T0
    rn = see / n0
    ycor = complex(re_c, im_c) / see
    gu = (sii - abs(ycor) ** 2 * see) / n0
    gopt = math.sqrt(max(gu / rn + ycor.real ** 2, 0.0))
    fmin = 1 + 2 * rn * (ycor.real + gopt)
    return 10 * math.log10(fmin), rn, gopt, -ycor.imag, (gu, rn, ycor)


def noise_factor(params, ys):
    """F at 290 K behind a source admittance ys, from noise_parameters()'s last item."""
    gu, rn, ycor = params
    return 1 + (gu + rn * abs(ys + ycor) ** 2) / ys.real


def copy_noise(noise, npoints, deck):
    """S_t (A^2/Hz) of each noise copy, in point then termination order, from the per-device
    parts (V/sqrt(Hz) over the 1 ohm summing load) of one noise analysis."""
    s = np.zeros(npoints * len(TERMINATIONS))
    found = np.zeros(len(s), dtype=bool)
    for name, wave in noise.items():
        m = re.match(r"onoise_\w\.xqn(\d+)_(\d+)\.[^_]+$", name)
        if m:
            k = int(m.group(1)) * len(TERMINATIONS) + int(m.group(2))
            s[k] += abs(wave[0]) ** 2
            found[k] = True
    if not found.all() or not np.isfinite(s).all():
        raise spice.SpiceError(f"{deck}: the noise summary lacks a copy or holds no number")
    return s


def _run_nx(cond, nx, folder, kit):
    vces = vce_grid(cond)
    deck = spice.write_deck(folder / f"nx{nx}", "dc", dc_deck(cond, nx, vces, kit), kit)
    spice.run(deck)
    dc = spice.read_raw(deck.parent / "dc.raw")
    vbe = np.real(dc["v(b)"])
    points, starts = [], []
    for k, vce in enumerate(vces):
        ic = -np.real(dc[f"i(vc{k})"])
        for jc in JC_TARGETS:
            v = vbe_for(vbe, ic, jc * 1e-3 * UNIT_UM2 * nx)
            if v is not None:
                points.append((vce, v))
                starts.append(float(np.interp(v, vbe, np.real(dc[f"v(xq{k}.t)"]))))
    rows = []
    for first in range(0, len(points), CHUNK):
        rows += _small_signal(cond, nx, points[first:first + CHUNK],
                              starts[first:first + CHUNK], folder / f"nx{nx}_{first}", kit)
    return rows


def _small_signal(cond, nx, points, starts, folder, kit):
    deck = spice.write_deck(folder, "ac", ac_deck(cond, nx, points, kit, starts), kit)
    spice.run(deck)
    s_all = copy_noise(spice.read_raw(folder / "noise.raw"), len(points), deck)
    op = spice.read_raw(folder / "op.raw")
    ac = spice.read_raw(folder / "ac.raw")
    freq = np.real(ac["frequency"])
    at = {}
    for tag, f in (("low", F_LOW), ("ft", F_FT), ("rf", F_RF)):
        k = int(np.argmin(abs(freq - f)))
        if abs(freq[k] - f) > 1e-6 * f:
            raise spice.SpiceError(f"{deck}: the ac sweep misses {f:g} Hz")
        at[tag] = k
    rows = []
    for p, (vce, vbe_p) in enumerate(points):
        def y(tag, src):
            return complex(-ac[f"i({src}{p})"][at[tag]])
        # currents out of a source's + node into the device are -i(V)
        ic = -float(np.real(op[f"i(vca{p})"][0]))
        ib = -float(np.real(op[f"i(vba{p})"][0]))
        w = 2 * math.pi * F_LOW
        y11, y21, y12, y22 = y("low", "vba"), y("low", "vca"), y("low", "vbb"), y("low", "vcb")
        cmu = -y12.imag / w
        cpi = y11.imag / w - cmu
        cout = y22.imag / w
        h21 = y("ft", "vca") / y("ft", "vba")
        y11r, y21r = y("rf", "vba"), y("rf", "vca")
        s = s_all[p * len(TERMINATIONS):(p + 1) * len(TERMINATIONS)]
        nfmin, rn, gopt, bopt, _ = noise_parameters(y11r, y21r, termination_ys(nx), s)
        rows.append({
            "condition": cond.name, "process": cond.process, "temp_c": cond.temp,
            "vdd_v": cond.vdd, "nx": nx, "vce_v": vce,
            "jc_ma_um2": ic * 1e3 / (UNIT_UM2 * nx), "ic_ma": ic * 1e3, "ib_ua": ib * 1e6,
            "beta": ic / ib, "vbe_v": vbe_p, "gm_ms": y21.real * 1e3,
            "go_us": y22.real * 1e6, "ft_ghz": F_FT * abs(h21) / 1e9,
            "cpi_ff": cpi * 1e15, "cmu_ff": cmu * 1e15, "cout_ff": cout * 1e15,
            "rb_ohm": (1 / y11r).real, "nfmin_db": nfmin, "rn_ohm_unit": rn * nx,
            "gopt_ms_unit": gopt * 1e3 / nx, "bopt_ms_unit": bopt * 1e3 / nx,
        })
    return rows


def characterise(cond, folder, kit=kitmod.KIT):
    rows = []
    for nx in NXS:
        rows += _run_nx(cond, nx, folder, kit)
    return rows
