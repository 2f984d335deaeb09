"""The centre-tapped coil (TappedSpiral, the kit's inductor3): its solve table, its fitted model
and its figures in differential and common mode.

The solve gives the impedance matrix of the ports LA-LC and LB-LC (each through the tap). The coil
is then a T: arms Z11 - Z12 and Z22 - Z12 from LA and LB to the tap, and a common arm Z12 from
the tap to LC. Driven LA against LB the common arm idles and Z_diff = Z11 + Z22 - 2 Z12; driven
from LA and LB together against LC, Z_cm = 1 / (1' Z^-1 1). The halves mirror, but with an even
nr_r (the only kind the kit's deck reads right) half B has one underpass and two cut arrays
more, so the arms share one fitted ladder on each half's own DC resistance. Each arm is a
ladder of dibas/coils/fit.py's form, fitted to the table's solves the same way: the arm's
L_inf scales half of Mohan's current sheet of the whole coil and its pole resistances the
half's metal; Z12's inductance is the arm's baseline times a polynomial (negative: the halves'
coupling exceeds the tap lead's own L) and its resistances likewise. Every resistor carries
the metal's factor k, so Z(f, k) = k Z(f / k) holds as in the solve.

In ngspice (models/inductors.spice, inductor3) the arms' first inductors couple through K with
M = |L12_inf| + L_TAP and the tap arm's inductor is L_TAP, which gives the T's common arm
L12_inf with positive elements only.
"""

import functools
import itertools
import math
from dataclasses import dataclass

import numpy as np

from dibas import tables
from dibas.coils import filament, fit, solves
from dibas.coils.spiral import TM1, TM2, SpiralError, TappedSpiral
from dibas.coils.stack import R_TV2, RS

TABLE = "tables/coils/solve_tapped.csv"
COEFFICIENTS = fit.ROOT / "tables/coils/fit_tapped.csv"
COLUMNS = ["set", "w_um", "s_um", "d_um", "nr_r", "f_ghz", "r11_ohm", "l11_ph", "r22_ohm",
           "l22_ph", "r12_ohm", "l12_ph"]
# The kit's deck reads an odd-turn coil's d as 0, and four turns over the range that matters
# (w 7, d 100 um) mesh into 9667 filaments, minutes a frequency: two turns are fitted.
TURNS = (2,)
W_RANGE = {2: (2.5, 14.0)}     # at w 2 um the common mode's R misses 3 % at the fast corner
S_RANGE = {2: (2.0, 8.0)}
D_MAX = {2: 150.0}
DEGREE = 4
ELEMENTS = ["arm_l_inf"] + [f"arm_r_pole{m + 1}" for m in range(len(fit.POLES_HZ))] + \
    ["common_l_inf"] + [f"common_r_pole{m + 1}" for m in range(len(fit.POLES_HZ))]
L_TAP = 5e-12            # H: the tap arm's own inductor in the subcircuit
FIT_SEED, HELD_OUT_SEED = 13, 31


def in_range(tsp):
    if tsp.nr_r not in TURNS:
        return (f"nr_r {tsp.nr_r}: centre-tapped coils are fitted for "
                f"{', '.join(map(str, TURNS))} turns")
    n = tsp.nr_r
    if not W_RANGE[n][0] <= tsp.w <= W_RANGE[n][1]:
        return f"w {tsp.w:g} um outside {W_RANGE[n][0]:g} to {W_RANGE[n][1]:g} um for {n} turns"
    if not S_RANGE[n][0] <= tsp.s <= S_RANGE[n][1]:
        return f"s {tsp.s:g} um outside {S_RANGE[n][0]:g} to {S_RANGE[n][1]:g} um for {n} turns"
    if tsp.d > D_MAX[n]:
        return f"d {tsp.d:g} um above {D_MAX[n]:g} um for {n} turns"
    return None


# ---- the solve table -----------------------------------------------------------------

def _draw(seed, count):
    rng = np.random.default_rng(seed)
    out = []
    while len(out) < count:
        n = int(rng.choice(TURNS))
        w = round(float(rng.uniform(*W_RANGE[n])), 2)
        s = round(float(rng.uniform(*S_RANGE[n])), 2)
        d_min = TappedSpiral(w, s, 1000.0, n).d_min
        if d_min >= D_MAX[n]:
            continue
        d = round(math.exp(rng.uniform(math.log(d_min), math.log(D_MAX[n]))), 2)
        out.append(TappedSpiral(w, s, max(d, math.ceil(d_min * 100) / 100), n))
    return out


def spirals():
    grid = []
    for n in TURNS:
        for w in (2.0, 3.0, 5.0, 7.0, 10.0, 14.0):
            for s in (2.0, 4.0, 6.0, 8.0):
                if not (W_RANGE[n][0] <= w <= W_RANGE[n][1] and S_RANGE[n][0] <= s <= S_RANGE[n][1]):
                    continue
                d_min = math.ceil(TappedSpiral(w, s, 1000.0, n).d_min * 100) / 100
                for d in sorted({d_min, max(d_min, 60.0), max(d_min, 100.0), max(d_min, 150.0)}):
                    if d <= D_MAX[n]:
                        grid.append(TappedSpiral(w, s, d, n))
    fitted = grid + _draw(FIT_SEED, 60)
    return [("fit", t) for t in fitted] + [("held_out", t) for t in _draw(HELD_OUT_SEED, 30)]


def solve_rows(item):
    name, tsp = item
    res = filament.tapped(tsp, [f * 1e9 for f in solves.FREQS_GHZ])
    return [{"set": name, "w_um": tsp.w, "s_um": tsp.s, "d_um": tsp.d, "nr_r": tsp.nr_r,
             "f_ghz": f, "r11_ohm": r[0, 0], "l11_ph": l[0, 0], "r22_ohm": r[1, 1],
             "l22_ph": l[1, 1], "r12_ohm": r[0, 1], "l12_ph": l[0, 1]}
            for f, (r, l) in zip(solves.FREQS_GHZ, res)]


def run(out=TABLE, jobs=1, command="dibas coil-table --tapped"):
    items = spirals()
    rows = solves.solve_all(solve_rows, items, jobs)
    tables.write(out, COLUMNS, rows,
                 f"filament solve of {len(items)} centre-tapped spirals, ports LA-LC and LB-LC, "
                 f"at 27 C and 11 mohm/sq ({', '.join(f'{f:g}' for f in solves.FREQS_GHZ)} GHz)",
                 "dibas coil-table --tapped (dibas/coils/tapped.py, dibas/coils/filament.py)",
                 command)
    return out


def read(path=TABLE):
    """{(set, w, s, d, nr_r): {column: array over FREQS_GHZ, and f_hz}}."""
    out = {}
    for key, rows in solves.read_spirals(path, COLUMNS).items():
        out[key] = {c: np.array([r[c] for r in rows]) for c in COLUMNS[5:]}
        out[key]["f_hz"] = np.array(solves.FREQS_GHZ) * 1e9
    return out


# ---- the fit -------------------------------------------------------------------------

def feature_names():
    names = ["one"]
    for k in range(1, DEGREE + 1):
        for combo in itertools.combinations_with_replacement("abc", k):
            names.append("*".join(combo))
    return names


def features(tsp):
    values = {"a": math.log(tsp.w), "b": math.log((tsp.d + tsp.outer) / 2),
              "c": math.log(tsp.s)}
    return np.array([1.0 if name == "one" else math.prod(values[v] for v in name.split("*"))
                     for name in feature_names()])


def baseline_h(tsp):
    """Half of Mohan's current sheet for the whole coil."""
    from dibas.coils.model import current_sheet_ph
    return current_sheet_ph(tsp.nr_r, tsp.d, tsp.outer) / 2 * 1e-12


def _ohm(segs):
    return sum(RS[seg.layer] * seg.length / seg.width for seg in segs)


def half_dc_ohm(tsp, index):
    """A half's metal and cuts at 27 C and target metal (LA's half 0, LB's 1). With an even
    nr_r half B has one TopMetal1 underpass and two cut arrays more than half A."""
    half = tsp.halves()[index]
    changes = sum(1 for a, b in zip(half, half[1:]) if a.layer != b.layer)
    return _ohm(half) + changes * R_TV2 / tsp.vias_per_pad()


def arm_metal_ohm(tsp):
    """The two halves' mean metal resistance, cuts left out: the scale of every pole's
    resistance (the cuts' count jumps with w, the metal's crowding does not)."""
    return sum(_ohm(half) for half in tsp.halves()) / 2


def tap_dc_ohm(tsp):
    return _ohm(tsp.tap_lead())


def fit_tapped(table, n):
    """Coefficients for one turn count: the arm's ladder, then the common arm's, the latter
    weighted by the common-mode impedance it sets."""
    rows_arm, rhs_arm, rows_common, rhs_common = [], [], [], []
    for (name, w, s, d, nr), data in table.items():
        if name != "fit" or nr != n:
            continue
        tsp = TappedSpiral(w, s, d, nr)
        if in_range(tsp):
            continue                  # the table's grid reaches past the fitted range
        band = data["f_hz"] > 0
        f = data["f_hz"][band]
        w_ = 2 * np.pi * f
        z11 = data["r11_ohm"][band] + 1j * w_ * data["l11_ph"][band] * 1e-12
        z22 = data["r22_ohm"][band] + 1j * w_ * data["l22_ph"][band] * 1e-12
        z12 = data["r12_ohm"][band] + 1j * w_ * data["l12_ph"][band] * 1e-12
        arm, common = (z11 + z22) / 2 - z12, z12
        arm_dc = (data["r11_ohm"][0] + data["r22_ohm"][0]) / 2 - data["r12_ohm"][0]
        phi = features(tsp)
        a = fit.ladder_design(phi, f, baseline_h(tsp), arm_metal_ohm(tsp))
        more = fit.relative_rows(a, arm, arm - arm_dc)
        rows_arm += more[0]
        rhs_arm += more[1]
        z_cm = cm_of(np.stack([np.stack([z11, z12], -1), np.stack([z12, z22], -1)], -2))
        more = fit.relative_rows(a, common, common - data["r12_ohm"][0], weight=z_cm)
        rows_common += more[0]
        rhs_common += more[1]
    if not rows_arm:
        raise fit.FitError(f"dibas: the tapped table has no {n}-turn spiral in its fit set")
    arm, *_ = np.linalg.lstsq(np.vstack(rows_arm), np.concatenate(rhs_arm), rcond=None)
    common, *_ = np.linalg.lstsq(np.vstack(rows_common), np.concatenate(rhs_common), rcond=None)
    return np.concatenate([arm, common])


def write(out=COEFFICIENTS, table=TABLE, command="dibas coil-fit --tapped"):
    solved = read(table)
    rows = []
    names = feature_names()
    for n in TURNS:
        theta = fit_tapped(solved, n)
        for i, element in enumerate(ELEMENTS):
            for name, value in zip(names, theta[i * len(names):(i + 1) * len(names)]):
                rows.append({"nr_r": n, "element": element, "term": name,
                             "coefficient": repr(float(value))})
    tables.write(out, ["nr_r", "element", "term", "coefficient"], rows,
                 f"centre-tapped coil model's fitted coefficients, from {TABLE}",
                 "dibas coil-fit --tapped (dibas/coils/tapped.py)", command)
    return out


@functools.lru_cache(maxsize=None)
def coefficients(path=str(COEFFICIENTS)):
    return fit.read_coefficients(path, {n: feature_names() for n in TURNS}, ELEMENTS,
                                 "dibas coil-fit --tapped")


def diff_of(z):
    """LA against LB, the tap open."""
    return z[..., 0, 0] + z[..., 1, 1] - 2 * z[..., 0, 1]


def cm_of(z):
    """LA and LB together against LC: one over the sum of the admittance matrix."""
    det = z[..., 0, 0] * z[..., 1, 1] - z[..., 0, 1] ** 2
    return det / (z[..., 0, 0] + z[..., 1, 1] - 2 * z[..., 0, 1])


@dataclass(frozen=True)
class Pair:
    """The fitted T of one centre-tapped coil at 27 C and target metal: LA's and LB's arms
    (the same ladder on each half's own DC resistance) and the common arm to LC."""
    arm_a: fit.Branch
    arm_b: fit.Branch
    common: fit.Branch       # its l_inf_h is negative

    def z_matrix(self, f, k=1.0):
        z12 = self.common.z(f, k)
        return np.array([[self.arm_a.z(f, k) + z12, z12], [z12, self.arm_b.z(f, k) + z12]])

    def z_diff(self, f, k=1.0):
        return diff_of(self.z_matrix(f, k))

    def z_cm(self, f, k=1.0):
        return cm_of(self.z_matrix(f, k))


def pair(tsp, path=str(COEFFICIENTS)):
    why = in_range(tsp)
    if why:
        raise SpiralError(f"tapped spiral: {why}")
    theta = coefficients(path)[tsp.nr_r]
    phi = features(tsp)
    nf = len(phi)
    parts = [phi @ theta[i * nf:(i + 1) * nf] for i in range(len(ELEMENTS))]
    npole = len(fit.POLES_HZ)
    rm = arm_metal_ohm(tsp)
    base = baseline_h(tsp)
    poles = tuple(rm * max(p, fit.FLOOR) for p in parts[1:1 + npole])
    arm_a, arm_b = (fit.Branch(half_dc_ohm(tsp, i), 0.0, base * parts[0], poles) for i in (0, 1))
    common = fit.Branch(tap_dc_ohm(tsp), 0.0, base * parts[1 + npole],
                        tuple(rm * max(p, fit.FLOOR) for p in parts[2 + npole:]))
    return Pair(arm_a, arm_b, common)


def check_against_solve(tsp, rs_values=None, path=str(COEFFICIENTS)):
    """The worst relative difference of the fitted pair from a fresh solve, in differential
    and common-mode R and L, at 22, 24 and 26 GHz, -40, 27 and 125 C and each sheet
    resistance given (default the three), as (worst, what, where)."""
    from dibas.coils import model as ind
    rs_values = rs_values or ind.RS_TM2_RANGE
    p = pair(tsp, path)
    points = [(f, t, rs) for f in ind.CHECK_FREQS for t in ind.CHECK_TEMPS for rs in rs_values]
    ks = [ind.metal_factor(t, rs) for f, t, rs in points]
    eq = sorted({f / k for (f, t, rs), k in zip(points, ks)})
    solved = dict(zip(eq, filament.tapped(tsp, eq)))
    worst = None
    for (f, t, rs), k in zip(points, ks):
        r, l = solved[f / k]
        w = 2 * math.pi * f
        z = k * r + 1j * w * l * 1e-12           # the solve at k: k Z(f / k)
        want = {"diff": diff_of(z), "cm": cm_of(z)}
        got = {"diff": p.z_diff(f, k), "cm": p.z_cm(f, k)}
        for mode in ("diff", "cm"):
            for what, a, b in (("R", got[mode].real, want[mode].real),
                               ("L", got[mode].imag, want[mode].imag)):
                err = a / b - 1
                if worst is None or abs(err) > abs(worst[0]):
                    worst = (err, f"{mode} {what}", (f, t, rs))
    return worst


# ---- the coil's figures --------------------------------------------------------------

def capacitances_ff(tsp):
    """(C_winding across LA and LB, C_ox to the shield in all) from the field solve: every
    segment over the shield, alone or beside the next turn; the turns' facing sides and the
    crossings' overlaps, each at one turn's share of the voltage (energy weight 1/n^2); the
    leads' facing sides at the full voltage."""
    from dibas.coils import field
    from dibas.coils.model import faced_sides
    half_a, half_b = tsp.halves()
    segs = half_a + half_b + tsp.tap_lead()
    tm2 = [seg for seg in segs if seg.layer == TM2]
    c_ox = 0.0
    for seg in segs:
        lone = field.oxide_ff_per_um(seg.width, seg.layer)
        faced = faced_sides(seg, tm2, tsp.pitch) if seg.layer == TM2 else 0
        beside = field.turn_pair(seg.width, tsp.s, seg.layer).ground if faced else lone
        c_ox += seg.length * (lone - faced * (lone - beside))
    n = tsp.nr_r
    run = sum(seg.length for seg in tm2 if faced_sides(seg, tm2, tsp.pitch)) / 2
    c_w = field.turn_pair(tsp.w, tsp.s, TM2).mutual * run / n ** 2
    c_w += field.overlap(tsp.w, tsp.w).mutual * (tsp.pitch + tsp.w) * len(tsp.crossings()) / n ** 2
    # the leads across the margin: LA and LB on TopMetal1 with the tap's TopMetal2 between
    # them (an even nr_r); driven +V/2 and -V/2 with the tap at 0, LA-LB counts whole and each
    # lead to the tap a quarter
    if tsp.tap_side == "lower":
        c_w += _leads_ff_per_um(round(tsp.w, 3), round(tsp.lead_x[1], 3)) * tsp.margin
    return c_w, c_ox


@functools.lru_cache(maxsize=4096)
def _leads_ff_per_um(width, lead_x):
    from dibas.coils import field
    rects = [field.strip(x - width / 2, x + width / 2, layer)
             for x, layer in ((-lead_x, TM1), (0.0, TM2), (lead_x, TM1))]
    c = field.capacitance_matrix(rects)
    return float(-c[0, 2] - c[0, 1] / 4 - c[1, 2] / 4)


@dataclass(frozen=True)
class Coil:
    """A centre-tapped coil's model: the fitted T, C_w across LA and LB, C_ox in quarters at LA
    and LB and a half at the tap, each through the shield's resistance."""
    spiral: TappedSpiral
    pair: Pair
    c_winding_ff: float
    c_ox_ff: float
    r_shield_ohm: float

    def _y_nodes(self, f, k):
        """3 x 3 nodal admittance of LA, LB, LC (ground the substrate)."""
        w = 2 * math.pi * f
        y2 = np.linalg.inv(self.pair.z_matrix(f, k))     # ports LA-LC, LB-LC
        t = np.array([[1, 0, -1], [0, 1, -1]])
        y = t.T @ y2 @ t
        yw = 1j * w * self.c_winding_ff * 1e-15
        y[0, 0] += yw
        y[1, 1] += yw
        y[0, 1] -= yw
        y[1, 0] -= yw
        for node, share in ((0, 0.25), (1, 0.25), (2, 0.5)):
            y[node, node] += 1 / (self.r_shield_ohm + 1 / (1j * w * share * self.c_ox_ff * 1e-15))
        return y

    def z_port(self, f, mode, k=1.0):
        """Differential: a current into LA and out of LB, every node free over its
        capacitance to the substrate, so the tap sits at the middle. Common: LA and LB tied and
        driven, the tap grounded."""
        y = self._y_nodes(f, k)
        if mode == "diff":
            v = np.linalg.solve(y, np.array([1.0, -1.0, 0.0]))
            return v[0] - v[1]
        return 1 / (y[0, 0] + y[0, 1] + y[1, 0] + y[1, 1])   # LC grounded

    def z_tap_grounded(self, f, k=1.0):
        """2 x 2 impedance matrix of LA and LB with the tap and the substrate grounded."""
        return np.linalg.inv(self._y_nodes(f, k)[:2, :2])

    def l_ph(self, mode, f=24e9, k=1.0):
        z = self.pair.z_diff(f, k) if mode == "diff" else self.pair.z_cm(f, k)
        return z.imag / (2 * math.pi * f) * 1e12

    def q(self, mode, f=24e9, k=1.0):
        z = self.pair.z_diff(f, k) if mode == "diff" else self.pair.z_cm(f, k)
        return z.imag / z.real

    def q_port(self, mode, f=24e9, k=1.0):
        z = self.z_port(f, mode, k)
        return z.imag / z.real

    def rp_ohm(self, mode="diff", f=24e9, k=1.0):
        """The port's parallel resistance, 1 / Re(1 / Z), with the coil's own capacitance."""
        return 1 / (1 / self.z_port(f, mode, k)).real

    def srf_ghz(self, mode):
        lo, hi = 1e9, 2e12
        if self.z_port(hi, mode).imag > 0:
            return math.inf
        for _ in range(80):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if self.z_port(mid, mode).imag > 0 else (lo, mid)
        return lo / 1e9


def coil(tsp):
    """The model of a coil inside the fitted range, its C_w and C_ox from the fit to the field
    solve (dibas/coils/caps.py), as the subcircuit has them."""
    from dibas.coils import caps
    from dibas.coils.model import shield_ohm
    tee = pair(tsp)
    c_w, c_ox = caps.capacitances(tsp)
    x1, _, x2, _ = tsp.marker
    return Coil(tsp, tee, c_w, c_ox, shield_ohm(x2 - x1))


def leads(tsp, length_um, tap_length_um):
    """What `length_um` of LA's and LB's leads and `tap_length_um` of LC's add below or above
    the marker, from the solve with and without them at 24 GHz, 27 C and target metal: the
    differential part of LA's and LB's together and the common arm's, as the subcircuit's
    l_lead, r_lead, l_tap and r_tap (henry, ohm)."""
    (r0, l0), = filament.tapped(tsp, [24e9])
    (r1, l1), = filament.tapped(tsp, [24e9], lead=length_um, tap_lead=tap_length_um)
    d_r, d_l = r1 - r0, (l1 - l0) * 1e-12
    return {"l_lead": d_l[0, 0] + d_l[1, 1] - 2 * d_l[0, 1],
            "r_lead": d_r[0, 0] + d_r[1, 1] - 2 * d_r[0, 1],
            "l_tap": d_l[0, 1], "r_tap": d_r[0, 1]}
