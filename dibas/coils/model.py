"""Own lumped model of a square TopMetal2 spiral over a Metal1 patterned ground shield.

We model each drawn spiral (dibas/coils/spiral.py, layout/spiral.py) as one pi section: the
series branch between the ports, the winding capacitance C_w across them, and C_ox/2 in series
with the shield's resistance R_sh from each port to the substrate.

    LA --[ series branch ]-- LB                  the inductor2 subcircuit, models/inductors.spice
    LA --| C_w |-- LB                            in the subcircuit too; the extracted
    LA --| C_ox/2 |--[ R_sh ]-- SUB, same at LB  netlist turns them off there and carries
                                                 them as plain elements (DR9)

Series branch  L and R from the filament solve of the drawn path (dibas/coils/filament.py):
    a ladder fitted to the solves of tables/coils/solve.csv (dibas/coils/fit.py), whose
    resistors all scale with the metal's sheet resistance and temperature. Where the fit and a
    fresh solve of the spiral differ by more than 3 % (check_against_solve) the spiral is
    refused. Mohan's current-sheet expression, *Simple Accurate Expressions for Planar Spiral
    Inductances* (1999), and the Greenhouse sum stay as quick estimates.
C   from the 2-D field solve of the drawn cross-sections (dibas/coils/field.py): each segment
    over the shield, alone or beside the next turn; the leads' facing sides, the side walls
    between turns weighted by the square of the turn-to-turn voltage, and the underpass's
    crossing of the turn it passes under. The model takes C_w and C_ox from a closed-form fit
    to that solve (dibas/coils/caps.py), which the subcircuit evaluates too.

The stack's figures are in dibas/coils/stack.py.
"""

import math
from dataclasses import dataclass

from dibas.coils import caps, field, filament, fit, solves
from dibas.coils.stack import (EPS0, ER_OX, H_SHIELD, H_TM1_TM2, R_TV2, RS, RS_M1,  # noqa: F401
                               RS_TM2, RS_TM2_RANGE, T_METAL, TC1, Z_RANGE)
from dibas.coils.spiral import SHIELD_FINGER, SHIELD_FRAME, SHIELD_SLOT, TM1, TM2, Spiral

MU0 = 4e-7 * math.pi
F0 = 24e9                   # the front-end's RF frequency: Q and R are stated here
T_NOM = 27.0                # ngspice's nominal temperature; the branch is given there

# Tank coils keep 1.25 x 24 GHz (the fold-tank rule); the rest 2.5 x. The sizing search
# states both ranges.
SRF_RATIO = 2.5
SRF_RATIO_TANK = 1.25
AGREEMENT = 0.03             # the fitted branch within this of a fresh solve, in R and in L

# the frequencies and metal factors the branch is held to against the solve: 22, 24 and 26 GHz
# at -40, 27 and 125 C with each of the three sheet resistances
CHECK_FREQS = (22e9, 24e9, 26e9)
CHECK_TEMPS = (-40.0, 27.0, 125.0)


class InductorError(ValueError):
    """A spiral that the model refuses: outside the fitted range, or its fitted branch and
    its solve disagree."""


# ---- inductance ----------------------------------------------------------------------

def current_sheet_ph(n, d_in, d_out):
    """Mohan et al. (1999), current-sheet expression, square: c1..c4 = 1.27, 2.07, 0.18, 0.13."""
    d_avg, rho = (d_out + d_in) / 2, (d_out - d_in) / (d_out + d_in)
    l = MU0 * n * n * d_avg * 1e-6 * 1.27 / 2 * (math.log(2.07 / rho) + 0.18 * rho + 0.13 * rho ** 2)
    return l * 1e12


def wheeler_ph(n, d_in, d_out):
    """Mohan et al. (1999), modified Wheeler expression, square: K1 = 2.34, K2 = 2.75."""
    d_avg, rho = (d_out + d_in) / 2, (d_out - d_in) / (d_out + d_in)
    return 2.34 * MU0 * n * n * d_avg * 1e-6 / (1 + 2.75 * rho) * 1e12


def self_ph(length, width, thick):
    """Partial self-inductance of a straight rectangular bar (Greenhouse, 1974), um -> pH."""
    wt = width + thick
    return MU0 / (2 * math.pi) * length * 1e-6 * (
        math.log(2 * length / wt) + 0.50049 + wt / (3 * length)) * 1e12


def _g(u, dist):
    return u * math.asinh(u / dist) - math.hypot(u, dist)


def mutual_ph(a1, a2, b1, b2, dist):
    """Partial mutual inductance of two parallel filaments spanning [a1, a2] and [b1, b2] along
    one axis, dist apart (Neumann's integral in closed form), um -> pH."""
    m = _g(a2 - b1, dist) - _g(a1 - b1, dist) - _g(a2 - b2, dist) + _g(a1 - b2, dist)
    return MU0 / (4 * math.pi) * m * 1e-6 * 1e12


def gmd(dist, width):
    """Geometric mean distance of two equal flat bars of this width, centres dist apart."""
    r = width / dist
    return dist * math.exp(-(r ** 2 / 12 + r ** 4 / 60 + r ** 6 / 168))


def _span(seg):
    """(axis position, lower end, upper end, current sign) of a Manhattan segment."""
    if seg.horizontal:
        return seg.y1, min(seg.x1, seg.x2), max(seg.x1, seg.x2), 1 if seg.x2 > seg.x1 else -1
    return seg.x1, min(seg.y1, seg.y2), max(seg.y1, seg.y2), 1 if seg.y2 > seg.y1 else -1


def greenhouse_ph(segments):
    """Sum of the partial self inductances and the signed partial mutual inductances of all
    pairs of parallel segments (perpendicular pairs have none)."""
    total = sum(self_ph(s.length, s.width, T_METAL[s.layer]) for s in segments)
    for i, a in enumerate(segments):
        pa, a1, a2, sa = _span(a)
        for b in segments[i + 1:]:
            if a.horizontal != b.horizontal:
                continue
            pb, b1, b2, sb = _span(b)
            lateral = abs(pa - pb)
            if a.layer != b.layer:   # centre to centre across TopVia2's height
                dist = math.hypot(lateral, H_TM1_TM2 + (T_METAL[TM2] + T_METAL[TM1]) / 2)
            elif lateral > 0:
                dist = gmd(lateral, a.width)
            else:                    # collinear, end to end: the bar's own GMD
                dist = 0.2235 * (a.width + T_METAL[a.layer])
            total += 2 * sa * sb * mutual_ph(a1, a2, b1, b2, dist)
    return total


def lead_pair_ph(length, spacing, width, thick=T_METAL[TM2]):
    """Two parallel leads of equal length carrying opposite currents, centres `spacing` apart."""
    return 2 * (self_ph(length, width, thick) - mutual_ph(0, length, 0, length, gmd(spacing, width)))


# ---- capacitance ---------------------------------------------------------------------

def faced_sides(seg, segments, pitch):
    """How many of this turn segment's side walls face another segment of the same layer one
    pitch away, overlapping it by a width or more, with the current in the same sense. A
    centre-tapped coil at its least d overlaps by exactly a width, so the bound is taken as
    reached there (to 1 pm) to keep C continuous in d."""
    pa, a1, a2, sa = _span(seg)
    n = 0
    for other in segments:
        if other is seg or other.layer != seg.layer or other.horizontal != seg.horizontal:
            continue
        pb, b1, b2, sb = _span(other)
        if (abs(abs(pa - pb) - pitch) < 1e-6 and sa == sb
                and min(a2, b2) - max(a1, b1) > seg.width - 1e-6):
            n += 1
    return min(n, 2)


# ---- the model -----------------------------------------------------------------------

def metal_factor(temp=T_NOM, rs_tm2=RS_TM2):
    """k: every resistor of the branch at this temperature and sheet resistance, over 27 C and
    the target."""
    return rs_tm2 / RS_TM2 * (1 + TC1 * (temp - T_NOM))


@dataclass(frozen=True)
class Model:
    spiral: Spiral
    branch: fit.Branch       # the series branch at 27 C and target metal
    l_current_sheet_ph: float
    l_wheeler_ph: float
    l_greenhouse_ph: float
    c_winding_ff: float
    c_ox_ff: float           # total; half at each end
    r_shield_ohm: float
    area_um2: float          # the marker's

    def z_series(self, f=F0, temp=T_NOM, rs_tm2=RS_TM2):
        return self.branch.z(f, metal_factor(temp, rs_tm2))

    def l_ph(self, f=F0, temp=T_NOM, rs_tm2=RS_TM2):
        return self.z_series(f, temp, rs_tm2).imag / (2 * math.pi * f) * 1e12

    def r_ohm(self, temp=T_NOM, rs_tm2=RS_TM2, f=F0):
        return self.z_series(f, temp, rs_tm2).real

    @property
    def r_dc_ohm(self):
        return self.branch.r_metal_ohm + self.branch.r_cuts_ohm

    def q(self, temp=T_NOM, rs_tm2=RS_TM2, f=F0):
        """Series Q, omega L / R, of the subcircuit's branch."""
        z = self.z_series(f, temp, rs_tm2)
        return z.imag / z.real

    def z_port(self, f, temp=T_NOM, rs_tm2=RS_TM2):
        """Impedance at LA with LB and SUB at AC ground, with every element of the pi."""
        w = 2 * math.pi * f
        y = 1 / self.z_series(f, temp, rs_tm2) + 1j * w * self.c_winding_ff * 1e-15
        y += 1 / (self.r_shield_ohm + 1 / (1j * w * self.c_ox_ff / 2 * 1e-15))
        return 1 / y

    def q_port(self, f=F0, temp=T_NOM, rs_tm2=RS_TM2):
        z = self.z_port(f, temp, rs_tm2)
        return z.imag / z.real

    def srf_ghz(self):
        """Self-resonance: where the port's reactance crosses zero (bisection, 1 GHz to 2 THz)."""
        lo, hi = 1e9, 2e12
        if self.z_port(hi).imag > 0:
            return math.inf
        for _ in range(80):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if self.z_port(mid).imag > 0 else (lo, mid)
        return lo / 1e9


def l_parts_ph(sp):
    """(current-sheet L of the turns, L of the lead pair in the marker): the quick estimate
    that the fitted branch scales."""
    lead_spacing = sp.lead_x[1] - sp.lead_x[0]
    return (current_sheet_ph(sp.nr_r, sp.d, sp.outer),
            lead_pair_ph(sp.margin, lead_spacing, sp.w))


def capacitances_ff(sp):
    """(C_winding, C_ox) of a drawn spiral from the 2-D field solve of its sections."""
    segs = sp.segments()
    n = sp.nr_r
    faces = [faced_sides(seg, segs, sp.pitch) if n > 1 else 0 for seg in segs]
    c_ox = 0.0
    for seg, faced in zip(segs, faces):
        lone = field.oxide_ff_per_um(seg.width, seg.layer)
        if faced:
            beside = field.turn_pair(seg.width, sp.s, seg.layer).ground
            c_ox += seg.length * (lone - faced * (lone - beside))
        else:
            c_ox += seg.length * lone
    # the leads' facing sides across the full voltage, run up to the turn
    lead_gap = sp.lead_x[1] - sp.lead_x[0] - sp.w
    c_w = field.turn_pair(sp.w, lead_gap, TM2).mutual * (sp.margin + sp.w)
    if n > 1:
        # the underpass crossing the outer turn (the 2-D section's mutual over the crossing's
        # length) and the turns' facing sides at half the voltage (energy weight 1/4)
        c_w += field.overlap(sp.w, sp.w).mutual * sp.w
        run = sum(seg.length for seg, faced in zip(segs, faces) if faced) / 2
        c_w += field.turn_pair(sp.w, sp.s, TM2).mutual * run / n ** 2
    return c_w, c_ox


def model(sp):
    """The lumped model of a drawn spiral inside the fitted range (dibas/coils/solves.py)."""
    why = solves.in_range(sp)
    if why:
        raise InductorError(f"inductor: {describe(sp)}: {why}")
    c_w, c_ox = caps.capacitances(sp)
    x1, y1, x2, y2 = sp.marker
    return Model(sp, fit.branch(sp), current_sheet_ph(sp.nr_r, sp.d, sp.outer),
                 wheeler_ph(sp.nr_r, sp.d, sp.outer), greenhouse_ph(sp.segments()), c_w, c_ox,
                 shield_ohm(x2 - x1), (x2 - x1) * (y2 - y1))


def check_against_solve(m, rs_values=RS_TM2_RANGE):
    """The worst relative difference of the branch's R and of its L from a fresh filament
    solve, at 22, 24 and 26 GHz, -40, 27 and 125 C and each sheet resistance given, as
    (worst, what, where). One solve serves every point: at k the solve is k times the solve at
    f / k."""
    points = [(f, t, rs) for f in CHECK_FREQS for t in CHECK_TEMPS for rs in rs_values]
    ks = [metal_factor(t, rs) for f, t, rs in points]
    eq = sorted({f / k for (f, t, rs), k in zip(points, ks)})
    solved = {r.f: r for r in filament.spiral(m.spiral, eq)}
    worst = None
    for (f, t, rs), k in zip(points, ks):
        ref = solved[f / k]
        z = m.z_series(f, t, rs)
        r_ref, l_ref = k * ref.r_ohm, ref.l_ph
        for what, got, want in (("R", z.real, r_ref), ("L", z.imag / (2 * math.pi * f) * 1e12,
                                                        l_ref)):
            err = got / want - 1
            if worst is None or abs(err) > abs(worst[0]):
                worst = (err, what, (f, t, rs))
    return worst


def refuse_unless_solve_agrees(m, rs_values=RS_TM2_RANGE):
    err, what, (f, t, rs) = check_against_solve(m, rs_values)
    if abs(err) > AGREEMENT:
        raise InductorError(
            f"inductor: {describe(m.spiral)}: the fitted branch's {what} is {100 * err:+.1f} % "
            f"off the solve at {f / 1e9:g} GHz, {t:g} C, {1e3 * rs:g} mohm/sq, more than "
            f"{100 * AGREEMENT:.0f} %")
    return err, what, (f, t, rs)


def shield_ohm(side):
    """The shield's resistance to its tie, seen by the oxide's displacement current spread
    evenly over a square marker of this side. Each sector's fingers (lengths falling from half
    the side to nothing along the edge, each fed along its length) weigh in as
    Rs / (3 w_f) x sum(l^3) / (sum l)^2 = Rs / (3 w_f) x pitch / 2, four sectors in parallel;
    the frame collects the current along its length and takes it to the tie at the middle of
    its lower side, both ways round to the cut at the top (two lines of twice the side, each
    fed evenly: Rs x 2 side / (3 w_frame), in parallel)."""
    pitch = SHIELD_FINGER + SHIELD_SLOT
    fingers = RS_M1 / (3 * SHIELD_FINGER) * pitch / 2 / 4
    frame = RS_M1 * 2 * side / (3 * SHIELD_FRAME) / 2
    return fingers + frame


def lead(sp, length_um):
    """The series L and R that `length_um` of each TopMetal2 lead adds below the marker's
    edge, from the filament solve of the spiral with and without them at 24 GHz, 27 C and
    target metal (the mutual coupling to the turns is in it); and each lead's C to the
    substrate from the field solve (no shield under the leads)."""
    bare, led = (filament.spiral(sp, [F0], lead=x)[0] for x in (0.0, length_um))
    c = field.capacitance_matrix([(-sp.w / 2, sp.w / 2, *Z_RANGE[TM2])])[0, 0]
    return {"l_ph": led.l_ph - bare.l_ph, "r_ohm": led.r_ohm - bare.r_ohm,
            "c_ff": length_um * c}


def describe(sp):
    return f"w={sp.w:g} s={sp.s:g} d={sp.d:g} nr_r={sp.nr_r}"
