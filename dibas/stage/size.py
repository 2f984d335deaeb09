"""`dibas size --stage input`: the input stage's sizes from the tables and the coil model.

The pair's current and Nx come from the 2 gm Z0 = 1 match at tt, C1 from the cross-coupling's
share of the base drive, the cascode's width from its fT over the 27 conditions at each current
tried. For each cascode option the tanks are sized for their parallel resistance at 24 GHz at
slow_hot: the largest Rp among drawable centre-tapped coils within their self-resonance rule,
each node tuned to 24 GHz at tt with added capacitance where the coil needs it; Ld is chosen
for the lowest S11 over the band at tt. Options that break a headroom rule at a slow corner are
refused before the options are ranked by NF at slow_hot.
"""

import math
from dataclasses import dataclass

import numpy as np

from dibas import kit as kitmod
from dibas.coils import tapped
from dibas.coils.model import SRF_RATIO, SRF_RATIO_TANK
from dibas.coils.spiral import SpiralError, TappedSpiral
from dibas.stage import input as stage
from dibas.stage import network as net
from dibas.stage import parts

FT_MIN_GHZ = 2 * 24.0
VDS_MARGIN_V = 0.1
SLOW = ("slow_cold", "slow_hot")
NX = 4                         # the least Nx that the quarter-area faults can divide by 4
CROSS_SHARE = 0.95             # C1 / (C1 + C_pi + C_mu)
CC_SHARE = 0.1                 # Cc's reactance over the cascode's 1 / (gm + gmb)
BYPASS_OHM = 5.0               # the two gate caps' reactance together
CASCODE_MA = (0.3, 0.5, 0.7, 1.0, 1.5, 2.0)
FINGER_UM = 1.0
CAP_MIN_UM = 2.0
CE_GRID_UM = (2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 15.0, 18.0, 22.0)   # C9's side
BASE_FEED = (0.5, 10.0)        # rppd w, l: about 5 kohm, far above the base's RF impedance
REFERENCE = (0.5, 10.0)        # the reference's rppd
STANDIN = {"standin_r_ohm": 1000.0, "standin_c_ff": 40.0}
COIL_W = (4.0, 6.0, 8.0, 10.0, 12.0, 14.0)
COIL_S = (2.0, 3.0)
COIL_D = tuple(float(d) for d in range(30, 151, 5))
WIDTHS = tuple(math.floor(w * 100) / 100 for w in np.geomspace(0.3, 20.0, 25))   # cascode, um

SEED = {
    "nx_p": NX, "nx_n": NX, "c1_w_um": 20.0, "c1_l_um": 20.0,
    "ce_w_um": CAP_MIN_UM, "ce_l_um": CAP_MIN_UM,
    "res_w_um": BASE_FEED[0], "res_l_um": BASE_FEED[1],
    "ld_w_um": 6.0, "ld_s_um": 2.5, "ld_d_um": 60.0, "ld_turns": 2,
    "lfc_w_um": 6.0, "lfc_s_um": 2.5, "lfc_d_um": 100.0, "lfc_turns": 2,
    "lfs_w_um": 6.0, "lfs_s_um": 2.5, "lfs_d_um": 100.0, "lfs_turns": 2,
    "la_w_um": 6.0, "la_s_um": 2.5, "la_d_um": 100.0, "la_turns": 2,
    "cc_w_um": 26.0, "cc_l_um": 26.0, "cf_w_um": CAP_MIN_UM, "cf_l_um": CAP_MIN_UM,
    "ct_w_um": CAP_MIN_UM, "ct_l_um": CAP_MIN_UM, "cg_w_um": 20.0, "cg_l_um": 20.0,
    "casc_w_um": 2.0, "casc_l_um": 0.13, "casc_ng": 2,
}


class Refused(Exception):
    """An option that breaks a sizing rule; its message says which and where."""


# ---- rules ----------------------------------------------------------------------------------

def headroom_refusal(bias, corner, fold="nmos"):
    """Why an operating point breaks a headroom rule at a slow corner, or None."""
    if fold == "pmos" and bias.vg_v < stage.PMOS_GATE_MIN_V:
        return (f"PMOS gate at {bias.vg_v:+.3f} V at {corner}, under the "
                f"{stage.PMOS_GATE_MIN_V:g} V that the sink setting it needs")
    if bias.vds_margin_v < VDS_MARGIN_V:
        return (f"cascode VDS - VDSsat {bias.vds_margin_v:.3f} V at {corner} under "
                f"{VDS_MARGIN_V:g} V")
    vbc = max(bias.p.vbc_v, bias.n.vbc_v)
    if vbc > 0:
        return (f"input HBT VBC {vbc:+.3f} V at {corner}: the collector junction is "
                "forward-biased")
    return None


def ft_refusal(bias, sizes):
    ft = min(bias.casc_p.ft_ghz, bias.casc_n.ft_ghz)
    if ft < FT_MIN_GHZ:
        return (f"cascode fT {ft:.1f} GHz at {bias.cond.name} under {FT_MIN_GHZ:g} GHz "
                f"(w {sizes['casc_w_um']:g} um at {sizes.bias['casc_ma']:g} mA)")
    return None


def check_cascode(sizes, folder="tables", conditions=None, fold="nmos"):
    """The cascode's fT >= 48 GHz at every condition, and VDS - VDSsat >= 0.1 V and VBC <= 0 V
    at the slow corners (and a PMOS gate high enough for its sink). Raises Refused with the
    first miss."""
    conditions = conditions or kitmod.CONDITIONS
    coils = stage.coils_of(sizes)
    biases = {}
    for cond in conditions:
        try:
            biases[cond] = stage.solve_bias(sizes, cond, folder, coils, fold=fold)
        except parts.PartError as e:
            raise Refused(f"no operating point at {cond.name}: {e}")
        why = ft_refusal(biases[cond], sizes)
        if why:
            raise Refused(why)
    for name in SLOW:
        cond = kitmod.CORNERS[name]
        b = biases.get(cond) or stage.solve_bias(sizes, cond, folder, coils, fold=fold)
        why = headroom_refusal(b, name, fold)
        if why:
            raise Refused(why)


def check_srf(coil, ratio, what):
    srf = coil.srf_ghz("diff")
    if srf < ratio * 24.0:
        raise Refused(f"{what}: self-resonance {srf:.1f} GHz under {ratio:g} x 24 GHz")
    return srf


# ---- steps ------------------------------------------------------------------------------------

def pair_current(folder="tables"):
    """Each input HBT's collector current at tt for gm = 1 / (2 Z0), Nx = NX, VCE = vdd."""
    cond = kitmod.CORNERS["tt"]
    hbts = parts.hbt_table(cond, folder)
    target = 1e3 / (2 * stage.Z0)
    u = parts.rising_root(lambda u: hbts.at(math.exp(u), cond.vdd, NX).gm_ms,
                          *(math.log(x) for x in hbts.jc_range()), target)
    if u is None:
        raise Refused(f"no npn13G2 density at tt gives gm {target:g} mS at Nx {NX}")
    return hbts.at(math.exp(u), cond.vdd, NX)


def cap_side(pas, c_ff):
    return max(CAP_MIN_UM, pas.cmim_side_um(c_ff))


def with_cascode(sizes, w):
    """The sizes with a cascode of width w in 1 um fingers (one finger below 1 um), and its
    replica one of those fingers."""
    ng = max(1, round(w / FINGER_UM))
    return sizes.changed({"casc_w_um": w, "casc_ng": ng},
                         {"rep_w_um": round(w / ng, 3), "rep_ng": 1})


def cascode_width(sizes, folder="tables", fold="nmos"):
    """The widest cascode that has an operating point and fT >= 48 GHz at every condition at
    the sizing's casc_ma: WIDTHS, then bisection up to the next grid width, to 1 %, and 1 %
    back. Too narrow, the replica needs a VGS above the supply; too wide, fT falls."""
    def ok(w):
        try:
            check_cascode(with_cascode(sizes, w), folder, fold=fold)
            return None
        except Refused as e:
            return f"w {w:g} um: {e}"
    grid = WIDTHS
    results = [(w, ok(w)) for w in grid]
    feasible = [w for w, why in results if why is None]
    if not feasible:
        raise Refused(f"no cascode width at {sizes.bias['casc_ma']:g} mA: {results[0][1]}; "
                      f"{results[-1][1]}")
    lo = max(feasible)
    above = [w for w in grid if w > lo]
    if not above:
        return lo
    hi = above[0]
    while hi / lo > 1.01:
        mid = math.floor(math.sqrt(lo * hi) * 100) / 100
        if mid <= lo:
            break
        lo, hi = (mid, hi) if ok(mid) is None else (lo, mid)
    # 1 % inside the limit, since the coils chosen later move the DC drops a little
    return math.floor(lo * 0.99 * 100) / 100


def coils_in_range(ratio, what):
    """Every centre-tapped coil of the search grid whose self-resonance holds `ratio`."""
    out = []
    for w in COIL_W:
        for s in COIL_S:
            for d in COIL_D:
                try:
                    sp = TappedSpiral(w, s, d, 2)
                    if tapped.in_range(sp):
                        continue
                    c = tapped.coil(sp)
                    check_srf(c, ratio, what)
                except (SpiralError, ValueError, Refused):
                    continue
                out.append(c)
    if not out:
        raise Refused(f"{what}: no drawable coil meets {ratio:g} x 24 GHz")
    return out


def coil_y_side(coil, k, f=stage.F0):
    """The per-side admittance of a centre-tapped coil in differential mode, tap grounded."""
    y = coil._y_nodes(f, k)
    # LA at +v, LB at -v, LC at 0: the current into LA over v
    return y[0, 0] - y[0, 1]


def tank(coils_side, c_dev_ff, k_tune, k_eval, c_least_ff=0.0):
    """(Rp at slow_hot in ohm, added capacitance per side in fF) of a node whose coils (a list,
    in parallel) meet c_dev_ff of other capacitance; None when the node would need less added
    capacitance than c_least_ff (the least tuning cap) to resonate at 24 GHz."""
    w = 2 * math.pi * stage.F0
    y_tune = sum(coil_y_side(c, k_tune) for c in coils_side)
    c_add = (-y_tune.imag / w) * 1e15 - c_dev_ff
    if c_add < c_least_ff:
        return None
    y_eval = sum(coil_y_side(c, k_eval) for c in coils_side)
    return 1 / y_eval.real, c_add


@dataclass
class Option:
    casc_ma: float
    fold: str = "nmos"
    sizes: stage.Sizes = None
    refused: str = ""
    nf_slow_hot: float = math.inf
    figures: dict = None
    notes: list = None


def best_tank(coils, count, c_dev_ff, k_tune, k_eval, pas):
    """(Rp, added capacitance a side, coil) of the coil that gives the node the largest Rp at
    slow_hot, `count` of it in parallel, with at least the least tuning cap (across the two
    sides, so twice its value a side); None when no coil leaves room for that cap."""
    least = 2 * pas.cmim_ff(CAP_MIN_UM, CAP_MIN_UM)
    best = None
    for c in coils:
        r = tank([c] * count, c_dev_ff, k_tune, k_eval, least)
        if r and (best is None or r[0] > best[0]):
            best = (r[0], r[1], c)
    return best


def fold_capacitance_ff(st):
    """Per side at the fold node (collector and cascode source joined through Cc): the HBT's
    collector (C_out) and the cascode's source at 24 GHz, at tt."""
    b = st.bias
    return b.p.hbt.cout_ff + b.casc_p.css_ff


def load_capacitance_ff(st):
    b = st.bias
    return b.casc_p.cdd_ff + st.sizes.load["standin_c_ff"]


def size_tanks(sizes, folder, fold_coils, load_coils, log, fold="nmos"):
    tt, hot = kitmod.CORNERS["tt"], kitmod.CORNERS["slow_hot"]
    k_tt, k_hot = stage.metal(tt), stage.metal(hot)
    st = stage.Stage(sizes, tt, folder, fold=fold)
    pas = st.pas

    # fold: NMOS, Lfc and Lfs alike in parallel through Cc; PMOS, Lfc alone; tuned with C5
    c_fold = fold_capacitance_ff(st)
    best = best_tank(fold_coils, 2 if fold == "nmos" else 1, c_fold, k_tt, k_hot, pas)
    if best is None:
        raise Refused(f"fold node: {c_fold:.1f} fF per side leaves no drawable coil pair "
                      "that resonates at 24 GHz")
    rp_fold, c_add, coil = best
    sp = coil.spiral
    v = {f"{name}_{key}": val for name in ("lfc", "lfs")
         for key, val in (("w_um", sp.w), ("s_um", sp.s), ("d_um", sp.d), ("turns", sp.nr_r))}
    log.append(("Lfc, Lfs" if fold == "nmos" else "Lfc", f"w {sp.w:g} s {sp.s:g} d {sp.d:g} um, 2 turns, "
                f"{coil.l_ph('diff'):.0f} pH diff each",
                f"largest tank Rp at slow_hot of the drawable coils with SRF >= "
                f"{SRF_RATIO_TANK:g} x 24 GHz: {rp_fold:.0f} ohm a side, node {c_fold:.1f} fF "
                f"a side from the devices"))

    if fold == "pmos":
        return _size_load(sizes.changed(v), folder, load_coils, log, st, fold)

    # Cc: small against both the cascode's input and Lfs's reactance, which it is in series with
    gmt = (st.bias.casc_p.gm_ms + st.bias.casc_p.gmb_ms) * 1e-3
    x_lfs = abs(1 / coil_y_side(coil, k_tt))
    x_cc = CC_SHARE * min(1 / gmt, x_lfs)
    cc = 1 / (2 * math.pi * stage.F0 * x_cc) * 1e15
    cc_side = cap_side(pas, cc)
    v.update(cc_w_um=cc_side, cc_l_um=cc_side)
    log.append(("C3, C4", f"{cc_side:g} x {cc_side:g} um",
                f"{cc:.0f} fF: {100 * CC_SHARE:.0f} % of the lesser of the cascode's "
                f"1 / (gm + gmb) = {1 / gmt:.0f} ohm and Lfs's {x_lfs:.0f} ohm a side at 24 GHz"))

    return _size_load(sizes.changed(v), folder, load_coils, log, st, fold)


def _size_load(sizes, folder, load_coils, log, st, fold):
    tt, hot = kitmod.CORNERS["tt"], kitmod.CORNERS["slow_hot"]
    k_tt, k_hot = stage.metal(tt), stage.metal(hot)
    pas = st.pas
    v = {}
    c_load = load_capacitance_ff(st)
    best = best_tank(load_coils, 1, c_load, k_tt, k_hot, pas)
    if best is None:
        raise Refused(f"load node: {c_load:.1f} fF per side leaves no drawable coil that "
                      "resonates at 24 GHz")
    rp_load, c_add, coil = best
    sp = coil.spiral
    v.update(la_w_um=sp.w, la_s_um=sp.s, la_d_um=sp.d, la_turns=sp.nr_r)
    log.append(("La", f"w {sp.w:g} s {sp.s:g} d {sp.d:g} um, 2 turns, "
                f"{coil.l_ph('diff'):.0f} pH diff",
                f"largest tank Rp at slow_hot: {rp_load:.0f} ohm a side against the stand-in's "
                f"{sizes.load['standin_r_ohm']:g} ohm and {sizes.load['standin_c_ff']:g} fF"))
    return tune(sizes.changed(v), folder, log, fold)


def _golden(f, lo, hi, steps=24):
    """The x in [lo, hi] where f is greatest (golden section; f unimodal)."""
    g = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = f(c), f(d)
    for _ in range(steps):
        if fc > fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = f(c)
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = f(d)
    return (a + b) / 2


def tune(sizes, folder, log, fold="nmos"):
    """C5 across the fold and C6 across the load, each for the greatest gain at 24 GHz at tt
    (twice round, since the two tanks barely interact through the cascode)."""
    tt = kitmod.CORNERS["tt"]
    coils = stage.coils_of(sizes)
    pas = parts.passives(tt, folder)
    # the tuning caps carry no DC, so one operating point serves every trial
    bias = stage.Stage(sizes, tt, folder, fold=fold, coils=coils).bias

    def gain(key, side):
        trial = sizes.changed({f"{key}_w_um": side, f"{key}_l_um": side})
        return stage.Stage(trial, tt, folder, fold=fold, coils=coils, bias=bias).gain()
    for _ in range(2):
        for key in ("cf", "ct"):
            side = _golden(lambda x: gain(key, x), CAP_MIN_UM, 40.0)
            side = math.floor(side * 100) / 100
            sizes = sizes.changed({f"{key}_w_um": side, f"{key}_l_um": side})
    for key, what, nodes in (("cf", "C5", "CP-CN"), ("ct", "C6", "OP-ON")):
        side = sizes[f"{key}_w_um"]
        note = "at its least size: the node needs no more" if side <= CAP_MIN_UM + 0.01 else \
            "tunes the node to 24 GHz at tt (greatest gain)"
        log.append((what, f"{side:g} x {side:g} um ({pas.cmim_ff(side, side):.1f} fF across "
                    f"{nodes})", note))
    return sizes


def size_ld(sizes, folder, ld_coils, log, fold="nmos"):
    """The emitter coil and C9 across the emitters, for the lowest S11 over the band at tt:
    each coil with C9 on a grid (three band points), then C9 refined for the best coil (five
    points). The coil's self-resonance rule keeps it small, so C9 brings the emitter node's
    resonance down into the band."""
    tt = kitmod.CORNERS["tt"]
    coils = stage.coils_of(sizes)
    # Ld's few milliohms of DC resistance barely move the bias: one operating point serves
    bias = stage.Stage(sizes, tt, folder, fold=fold, coils=coils).bias

    def worst(c, side, band):
        trial = sizes.changed({"ld_w_um": c.spiral.w, "ld_s_um": c.spiral.s,
                               "ld_d_um": c.spiral.d, "ld_turns": c.spiral.nr_r,
                               "ce_w_um": side, "ce_l_um": side})
        st = stage.Stage(trial, tt, folder, fold=fold, coils={**coils, "ld": c}, bias=bias)
        return max(net.db20(st.s11(f)) for f in band), trial
    coarse = (stage.BAND[0], stage.F0, stage.BAND[-1])
    best = None
    for c in ld_coils:
        for side in CE_GRID_UM:
            s11, _ = worst(c, side, coarse)
            if best is None or s11 < best[0]:
                best = (s11, c, side)
    _, c, side = best
    band = stage.BAND[::10]
    lo = max(CAP_MIN_UM, side / 1.5)
    side = _golden(lambda x: -worst(c, x, band)[0], lo, side * 1.5)
    side = max(CAP_MIN_UM, math.floor(side * 100) / 100)
    s11, trial = worst(c, side, band)
    sp = c.spiral
    log.append(("Ld", f"w {sp.w:g} s {sp.s:g} d {sp.d:g} um, 2 turns, "
                f"{c.l_ph('diff'):.0f} pH diff",
                f"lowest S11 over 22-26 GHz at tt ({s11:.1f} dB) with C9 below, of the coils "
                f"with SRF >= {SRF_RATIO:g} x 24 GHz"))
    pas = parts.passives(tt, folder)
    log.append(("C9", f"{side:g} x {side:g} um ({pas.cmim_ff(side, side):.1f} fF across EP-EN)",
                "tunes the emitter node into the band with Ld"))
    return trial


def size(folder="tables", cascode_ma=CASCODE_MA, coil_grid=None, folds=("nmos", "pmos")):
    """Sizes the stage; returns (chosen Option, every option, the log of choices)."""
    log = []
    tt = kitmod.CORNERS["tt"]
    pas = parts.passives(tt, folder)

    # the pair
    hbt = pair_current(folder)
    log.append(("Q1, Q2", f"Nx {NX}, Ic {hbt.ic_ma:.3f} mA at tt",
                f"gm {hbt.gm_ms:.2f} mS = 1 / (2 x 50 ohm) from the table at tt, VCE "
                f"{tt.vdd:g} V; Nx {NX} is the least that the quarter-area faults divide "
                f"({hbt.jc_ma_um2:.2f} mA/um^2, fT {hbt.ft_ghz:.0f} GHz)"))
    c1 = (hbt.cpi_ff + hbt.cmu_ff) * CROSS_SHARE / (1 - CROSS_SHARE)
    c1_side = cap_side(pas, c1)
    log.append(("C1, C2", f"{c1_side:g} x {c1_side:g} um",
                f"{c1:.0f} fF puts {100 * CROSS_SHARE:.0f} % of the opposite emitter's swing "
                f"on the base (C_pi + C_mu {hbt.cpi_ff + hbt.cmu_ff:.1f} fF)"))
    r_tt = pas.resistor_ohm("rppd", *REFERENCE)
    values = dict(SEED, c1_w_um=c1_side, c1_l_um=c1_side)
    bias = {"ref_ma": round(hbt.ic_ma, 4), "ref_nx": NX, "casc_ma": 0.5,
            "rep_w_um": 1.0, "rep_ng": 1, "ref_res_w_um": REFERENCE[0],
            "ref_res_l_um": REFERENCE[1], "ref_res_tt_ohm": round(r_tt, 2)}
    base = stage.Sizes(values, bias, dict(STANDIN))
    log.append(("R1, R2", f"rppd {BASE_FEED[0]:g} x {BASE_FEED[1]:g} um",
                f"{pas.resistor_ohm('rppd', *BASE_FEED):.0f} ohm at tt, far above the base's "
                "RF impedance; its base-current drop is in the bias"))
    log.append(("stand-in", f"{STANDIN['standin_r_ohm']:g} ohm || {STANDIN['standin_c_ff']:g} fF "
                "a side", "the second stage's input (doc/input_stage.md)"))

    fold_coils = coil_grid or coils_in_range(SRF_RATIO_TANK, "fold coil")
    ld_coils = coil_grid or coils_in_range(SRF_RATIO, "Ld")

    options = []
    for fold in folds:
        for ma in cascode_ma:
            options.append(_option(base, folder, fold, ma, fold_coils, ld_coils, pas))
    # the circuit is the NMOS fold; the PMOS fold is ranked beside it for the record
    ranked = [o for o in options if not o.refused and o.fold == "nmos"]
    if not ranked:
        raise Refused("every cascode option is refused: " +
                      "; ".join(f"{o.fold} {o.casc_ma:g} mA: {o.refused}" for o in options))
    chosen = min(ranked, key=lambda o: o.nf_slow_hot)
    return chosen, options, log


def best_ft_width(sizes, folder, fold):
    """(the width of WIDTHS whose least fT over the 27 conditions is greatest, that fT, its
    condition), among widths with an operating point everywhere."""
    best = None
    for w in WIDTHS:
        trial = with_cascode(sizes, w)
        coils = stage.coils_of(trial)
        try:
            fts = [(min(b.casc_p.ft_ghz, b.casc_n.ft_ghz), c.name)
                   for c in kitmod.CONDITIONS
                   for b in [stage.solve_bias(trial, c, folder, coils, fold=fold)]]
        except parts.PartError:
            continue
        low = min(fts)
        if best is None or low[0] > best[1]:
            best = (w, low[0], low[1])
    return best


def _option(base, folder, fold, ma, fold_coils, ld_coils, pas):
    opt = Option(ma, fold=fold, notes=[])
    trial = base.changed(bias={"casc_ma": ma})
    try:
        w = cascode_width(trial, folder, fold)
    except (Refused, parts.PartError) as e:
        opt.refused = str(e)
        # what the option would give, for the record: at the width of the best fT
        best = best_ft_width(trial, folder, fold)
        if best is None:
            return opt
        w, ft, where = best
        opt.refused = (f"fT at most {ft:.1f} GHz (at {where}, w {w:g} um), under "
                       f"{FT_MIN_GHZ:g} GHz at every width")
        trial = with_cascode(trial, w)
        try:
            trial = size_tanks(trial, folder, fold_coils, fold_coils, [], fold)
            trial = size_ld(trial, folder, ld_coils, [], fold)
            figures, _ = stage.predict(trial, kitmod.CORNERS["slow_hot"], folder, fold=fold)
            opt.figures, opt.nf_slow_hot = figures, figures["nf_db"]
        except (Refused, parts.PartError):
            pass
        return opt
    trial = with_cascode(trial, w)
    ng = int(trial["casc_ng"])
    cg = 1 / (2 * math.pi * stage.F0 * BYPASS_OHM) / 2 * 1e15
    cg_side = cap_side(pas, cg)
    trial = trial.changed({"cg_w_um": cg_side, "cg_l_um": cg_side})
    device = "sg13_lv_nmos" if fold == "nmos" else "sg13_lv_pmos"
    opt.notes += [("M1, M2", f"{device} w {w:g} um, {ng} fingers, {ma:g} mA at tt",
                   f"the widest whose fT stays >= {FT_MIN_GHZ:g} GHz at all 27 conditions"),
                  ("C7, C8", f"{cg_side:g} x {cg_side:g} um",
                   f"{cg:.0f} fF each, {BYPASS_OHM:g} ohm together at 24 GHz")]
    try:
        trial = size_tanks(trial, folder, fold_coils, fold_coils, opt.notes, fold)
        trial = size_ld(trial, folder, ld_coils, opt.notes, fold)
        check_cascode(trial, folder, fold=fold)
    except Refused as e:
        opt.refused = str(e)
        return opt
    figures, _ = stage.predict(trial, kitmod.CORNERS["slow_hot"], folder, fold=fold)
    opt.sizes, opt.figures, opt.nf_slow_hot = trial, figures, figures["nf_db"]
    return opt



# ---- the sizing file -------------------------------------------------------------------------

INSTANCES = [
    ("Q1", "npn13G2", {"Nx": "nx_p"}), ("Q2", "npn13G2", {"Nx": "nx_n"}),
    ("C1", "cap_cmim", {"w": "c1_w_um", "l": "c1_l_um"}),
    ("C2", "cap_cmim", {"w": "c1_w_um", "l": "c1_l_um"}),
    ("C9", "cap_cmim", {"w": "ce_w_um", "l": "ce_l_um"}),
    ("R1", "rppd", {"w": "res_w_um", "l": "res_l_um"}),
    ("R2", "rppd", {"w": "res_w_um", "l": "res_l_um"}),
    ("L1", "inductor3", {"w": "ld_w_um", "s": "ld_s_um", "d": "ld_d_um", "nr_r": "ld_turns"}),
    ("L2", "inductor3", {"w": "lfc_w_um", "s": "lfc_s_um", "d": "lfc_d_um", "nr_r": "lfc_turns"}),
    ("C3", "cap_cmim", {"w": "cc_w_um", "l": "cc_l_um"}),
    ("C4", "cap_cmim", {"w": "cc_w_um", "l": "cc_l_um"}),
    ("C5", "cap_cmim", {"w": "cf_w_um", "l": "cf_l_um"}),
    ("L3", "inductor3", {"w": "lfs_w_um", "s": "lfs_s_um", "d": "lfs_d_um", "nr_r": "lfs_turns"}),
    ("M1", "sg13_lv_nmos", {"w": "casc_w_um", "l": "casc_l_um", "ng": "casc_ng"}),
    ("M2", "sg13_lv_nmos", {"w": "casc_w_um", "l": "casc_l_um", "ng": "casc_ng"}),
    ("C7", "cap_cmim", {"w": "cg_w_um", "l": "cg_l_um"}),
    ("C8", "cap_cmim", {"w": "cg_w_um", "l": "cg_l_um"}),
    ("L4", "inductor3", {"w": "la_w_um", "s": "la_s_um", "d": "la_d_um", "nr_r": "la_turns"}),
    ("C6", "cap_cmim", {"w": "ct_w_um", "l": "ct_l_um"}),
]

KEY_NOTES = {
    "nx_p": "Q1, the EP side input HBT; each side has its own Nx (quarter-area faults)",
    "nx_n": "Q2, the EN side input HBT", "c1_w_um": "C1, C2 cross-coupling",
    "ce_w_um": "C9, emitter tuning across EP and EN",
    "res_w_um": "R1, R2 base feed from VB", "ld_w_um": "L1 (Ld), emitter coil, tap to VSS",
    "lfc_w_um": "L2 (Lfc), collector feed, tap to VDD",
    "lfs_w_um": "L3 (Lfs), cascode source return, tap to VSS",
    "la_w_um": "L4 (La), load coil, tap to VDD",
    "cc_w_um": "C3, C4 coupling from collector to cascode source",
    "cf_w_um": "C5, fold tuning across CP and CN", "ct_w_um": "C6, load tuning across OP and ON",
    "cg_w_um": "C7, C8 gate bypass, one at each cascode",
    "casc_w_um": "M1, M2 common-gate cascodes (total width over casc_ng fingers)",
}
BIAS_NOTES = {
    "ref_ma": "the reference diode's current; each input HBT of Nx ref_nx carries it",
    "ref_nx": "the diode npn13G2 that sets VB",
    "casc_ma": "each cascode's drain current",
    "rep_w_um": "the diode-connected sg13_lv_nmos replica that sets VG (l 0.13 um)",
    "ref_res_w_um": "the reference's rppd",
    "ref_res_tt_ohm": "that rppd at tt and 27 C (tables/passives)",
}


def _toml_value(v):
    """A length or other real number as TOML: at least one decimal."""
    v = float(v)
    return f"{v:.1f}" if v.is_integer() else f"{v:.6g}"


def sizing_text(sizes, command):
    counts = {"nx_p", "nx_n", "ld_turns", "lfc_turns", "lfs_turns", "la_turns", "casc_ng"}
    lines = ["# input_stage sizes, written by `" + command + "` (dibas/stage/size.py) from the",
             "# device tables and the coil model; do not edit. doc/input_stage.md gives the reason",
             "# for each. `dibas apply` writes them into xschem/input_stage.sch (and so",
             "# cells/input_stage.spice) and `dibas params` writes every value below as",
             "# .param input_stage_KEY for the benches. Lengths in um; the coils' turns are",
             "# inductor3's nr_r."]
    for key in SEED:
        value = sizes[key]
        text = str(int(value)) if key in counts else _toml_value(float(value))
        note = KEY_NOTES.get(key)
        lines.append(f"{key} = {text}" + (f"  # {note}" if note else ""))
    lines += ["", "# Which instance of xschem/input_stage.sch takes which size.", "[instances]"]
    for name, device, attrs in INSTANCES:
        body = ", ".join(f'{a} = "{k}"' for a, k in attrs.items())
        lines.append(f'{name} = {{ device = "{device}", {body} }}')
    lines += ["", "# Ideal bias of the benches until the reference cell exists. Every mirrored",
              "# current follows the reference, delta-VBE over rppd, so it scales with",
              "# T / R(corner, T) from its value at tt and 27 C. Currents in mA, per device.",
              "[bias]"]
    for key, value in sizes.bias.items():
        text = str(int(value)) if key in ("ref_nx", "rep_ng") else _toml_value(float(value))
        note = BIAS_NOTES.get(key)
        lines.append(f"{key} = {text}" + (f"  # {note}" if note else ""))
    lines += ["", "# The stand-in for the second stage's input, one per side from OP and ON to",
              "# VSS, noiseless.", "[load]"]
    lines += [f"{k} = {_toml_value(float(v))}" for k, v in sizes.load.items()]
    return "\n".join(lines) + "\n"


def report_lines(chosen, options, log):
    out = [f"{what}: {value} ({why})" for what, value, why in log]
    out += [f"{what}: {value} ({why})" for what, value, why in chosen.notes]
    for o in options:
        what = f"option {o.fold.upper()} fold, cascode {o.casc_ma:g} mA"
        if o.refused:
            would = (f"; built anyway it would give NF {o.figures['nf_db']:.2f} dB and gain "
                     f"{o.figures['gain_db']:.1f} dB at slow_hot" if o.figures else "")
            out.append(f"{what}: refused: {o.refused}{would}")
        else:
            f = o.figures
            out.append(f"{what}: NF at slow_hot {f['nf_db']:.2f} dB, "
                       f"gain {f['gain_db']:.1f} dB, S11 {f['s11_max_db']:.1f} dB"
                       + (" (chosen)" if o is chosen else ""))
    return out


def main(out, folder="tables", command="dibas size --stage input"):
    from pathlib import Path
    chosen, options, log = size(folder)
    for line in report_lines(chosen, options, log):
        print(f"dibas size: {line}")
    Path(out).write_text(sizing_text(chosen.sizes, command))
    print(f"dibas size: wrote {out}")
    return chosen, options, log
