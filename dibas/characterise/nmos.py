"""sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um by VGS and VDS, and the nmos as a switch at
VDS = 0, at one condition.

The device is W = 10 um in ten 1 um fingers with rfmode=1, the kit's RF card (gate
resistance, substrate network and the non-quasi-static channel) that the front-end's RF
devices use. Source and bulk sit at 0 V. The pmos runs at negative gate and drain voltages
and its table holds magnitudes: vgs_v is VSG, vds_v is VSD and id_ua_um the current out of
the drain. Its small-signal figures need no sign change, because gm, gds, gmb and the
capacitances read positive for either polarity.

characterise() gives the bias table (COLUMNS) from decks of CHUNK points. Each deck holds
four copies of the device at each (VDS, VGS) point, each terminal that is read on a DC source
of its own, and each copy with one terminal AC-driven: copy a the gate, b the drain, c the
source, d the bulk. The current out of a source's + node into the device is -i(V), so y_xy,
the current into terminal x per volt on terminal y, is -i(Vx) in the copy that drives y. Then
  - op: ID = -i(VD, a);
  - ac at 1 MHz (quasi-static): gm = Re y_dg, gds = Re y_dd, gmb = Re y_db, Cgg = Im y_gg / w,
    and C_xy = -Im y_xy / w for the pairs Cgd, Cgs, Csb (y_bs), Cdb (y_bd), Cds and Csd, each
    per um. Every capacitance is read in the copy that drives its second terminal, so the
    columns of the indefinite matrix add up: the source's own capacitance with gate, drain
    and bulk AC-grounded is Im y_ss / w = Cgs + Csb + Cds, and the drain's is Im y_dd / w =
    Cgd + Cdb + Csd. Cds and Csd are the channel's transcapacitances and are not small: Cds
    is the drain current's lag behind the source voltage and reads negative in saturation
    (-0.75 fF/um at VGS 0.7 V, VDS 1.2 V, tt, where Cgs + Csb is 1.40 fF/um and the source's
    own capacitance 0.65 fF/um), so two-terminal capacitors Cgs and Csb alone double the
    source node's capacitance there;
  - ac at 24 GHz: the source's and the drain's own capacitance, Css24 = Im y_ss / w and
    Cdd24 = Im y_dd / w per um, the other three terminals AC-grounded. The RF card is not
    quasi-static up to 24 GHz: at VGS 0.785 V, VDS 1.2 V, tt, the source's own capacitance
    is 0.44 fF/um at 1 MHz and 0.67 fF/um at 24 GHz, and at VGS 1.2 V -0.22 and 0.34 fF/um,
    so a model of the tuned nodes at 24 GHz takes these two columns;
  - ac at 10 GHz: fT = f |y_dg / y_gg| (the |h21| = 1 crossing reads about 20 % high in
    ngspice, so f |h21| at 10 GHz is used, as for the HBT);
  - ac at 24 GHz: rg = Re(1 / y_gg) with drain, source and bulk AC-grounded. It holds the
    card's series gate resistance and the channel's distributed resistance seen through
    Cgg, which the quasi-static capacitances leave out. The card's own resistance (its
    operating-point value rg, 50.3 ohm for this nmos and 23.8 ohm for this pmos) is mostly
    RGO, 40 ohm (nmos) or 22 ohm (pmos) per instance whatever its fingers, plus a contact
    part RINT / (W L) (10 ohm, 0.8 ohm) and the poly's own (0.3 ohm, 1 ohm), so it does not
    go with the fingers' width: an nmos of 20 um in 20 fingers has 45.2 ohm. At tt the
    channel adds about 4 ohm to the nmos in saturation, 1 ohm in triode and 15 ohm with the
    channel off;
  - noise at 24 GHz: the drain short-circuit noise current S of copy a, every terminal
    AC-grounded. Each copy a's drain current is copied by an ideal, noiseless CCCS into one
    noiseless 1 ohm load, and one noise analysis with a summary at its one frequency gives
    each device's part of it (the copies share no node but the summing one, which loads
    none). sid = S / W, and gamma = S / (4 k T gm) at the condition's temperature. S holds
    every noise source of the card that reaches the drain: the channel, the gate's induced
    noise, the gate resistance (18 % of S at VGS 0.7 V, VDS 1.2 V, tt) and the substrate
    network (11 %), so a model that draws rg as a resistor beside this sid takes it
    noiseless.
VGS runs from 0 to the condition's supply in 25 mV steps (the supply included), at VDS 0.1,
0.3, 0.5 V, vdd/2 and vdd. gm/ID and gamma are kept at every point, weak inversion and VGS = 0
too, as the ratio of the two simulated numbers.

Where the figures stop meaning what their names say:
  - fT: f |h21| at 10 GHz holds Cgd's feedthrough (y21 = gm - jw Cgd), so it never reads
    below about f Cgd / Cgg = 4.5 GHz. Where ft_ghz is above 15 GHz it is within 6 % of
    gm / (2 pi Cgg) (above 20 GHz within 3.3 %; three conditions tried); below, gm /
    (2 pi Cgg) from the row's gm_ms and cgg_ff_um is the one to use (at VGS = 0.3 V,
    VDS = 0.5 V, tt: 4.6 GHz read, 0.16 GHz quasi-static).
  - gm and gds: at 100 MHz the RF card's gate resistance and substrate network added real
    parts of their own (about 2e-11 S/um to y21, 4e-10 S/um to y22), which swamped the
    channel's deep in weak inversion (gm/ID in the thousands at ss_m40_1v08, VGS = 0). At
    1 MHz the table's gm/ID agrees with the DC slope of ID within 2.3 % at VGS = 0 and within
    0.1 % from VGS = 0.1 V up, at VDS 0.5 V, at ss_m40_1v08, tt_27_1v20 and ff_125_1v32.
  - gamma: below threshold gm is tiny and the substrate network's and gate resistance's
    noise are not, so gamma reads in the tens and more there.

characterise_switch() gives the switch table (SWITCH_COLUMNS) from a second, smaller run of
copies a and b alone at VDS = 0 over the same VGS: Ron x W = W / Re y22 at 1 MHz, and Cgg per
um. "On" is the row at VGS = vdd and "off" the row at VGS = 0 (at 1 MHz the off row reads
4.9e9 ohm um at tt, near the 5e9 of DC; at 100 MHz the substrate network's loss read 1.4e9).

A value that is not finite fails with spice.SpiceError naming the deck.
"""

import math
from dataclasses import dataclass

import numpy as np

from dibas import kit as kitmod
from dibas import spice

W_UM = 10.0
NG = 10
L_UM = 0.13
VGS_STEP = 0.025
F_LOW, F_FT, F_RF = 1e6, 10e9, 24e9
K_B = 1.380649e-23
# Points per bias deck: an ac point's solve grows faster than the device count (245 points
# in one deck took 48 s at tt, in decks of 25 about 8 s).
CHUNK = 25


@dataclass(frozen=True)
class Kind:
    model: str
    sign: int       # +1: nmos; -1: pmos, whose gate and drain sit below the source

    @property
    def device(self):
        return f"{self.model} w={W_UM:g}u l={L_UM:g}u ng={NG} rfmode=1"


NMOS = Kind("sg13_lv_nmos", +1)
PMOS = Kind("sg13_lv_pmos", -1)
DEVICE = NMOS.device

COLUMNS = ["condition", "process", "temp_c", "vdd_v", "w_um", "ng", "l_um", "vds_v", "vgs_v",
           "id_ua_um", "gm_id", "gm_ms", "gds_ms", "gm_gds", "ft_ghz", "cgg_ff_um",
           "cgd_ff_um", "gmb_ms", "cgs_ff_um", "csb_ff_um", "cdb_ff_um", "cds_ff_um",
           "csd_ff_um", "css24_ff_um", "cdd24_ff_um", "rg_ohm", "sid_a2_hz_um", "gamma"]
SWITCH_COLUMNS = ["condition", "process", "temp_c", "vdd_v", "w_um", "ng", "l_um", "vgs_v",
                  "ron_ohm_um", "cgg_ff_um"]

# copy -> the terminal it drives, and the terminals that sit on sources of their own
FULL_COPIES = {"a": ("g", "gd"), "b": ("d", "gdsb"), "c": ("s", "gdsb"), "d": ("b", "gdb")}
SWITCH_COPIES = {"a": ("g", "gd"), "b": ("d", "gd")}


def vgs_grid(cond):
    """0 to the supply in 25 mV steps, the supply itself included."""
    n = int(math.floor(cond.vdd / VGS_STEP + 1e-9))
    out = [round(k * VGS_STEP, 4) for k in range(n + 1)]
    if abs(out[-1] - cond.vdd) > 1e-9:
        out.append(cond.vdd)
    return out


def vds_grid(cond):
    return [0.1, 0.3, 0.5, round(cond.vdd / 2, 4), cond.vdd]


def deck_text(cond, points, kit=kitmod.KIT, kind=NMOS, full=True):
    """The copies at each (vds, vgs) point (magnitudes for the pmos); op, ac at 1 MHz, at
    10 GHz (and 24 GHz), and with `full` the noise analysis at 24 GHz."""
    copies = FULL_COPIES if full else SWITCH_COPIES
    lines = [f"{kind.device} Y parameters, {cond.name}"] + kitmod.lib_lines(cond, kit)
    currents = []
    for p, (vds, vgs) in enumerate(points):
        dc = {"g": kind.sign * vgs, "d": kind.sign * vds, "s": 0.0, "b": 0.0}
        for c, (driven, sourced) in copies.items():
            t = f"{c}{p}"
            for node in sourced:
                ac = 1 if node == driven else 0
                lines.append(f"V{node.upper()}{t} {node}{t} 0 dc {dc[node]:.6g} ac {ac}")
                currents.append(f"i(v{node}{t})")
            pins = [f"{n}{t}" if n in sourced else "0" for n in "dgsb"]
            lines.append(f"XM{t} {' '.join(pins)} {kind.device}")
        if full:
            lines.append(f"FO{p} 0 out VDa{p} 1")
    if full:
        lines.append("ROUT out 0 1 noisy=0")
    lines += [".control", "set num_threads=1", "op", "write op.raw all",
              f"ac lin 1 {F_LOW:g} {F_LOW:g}", "write ac_low.raw all"]
    if full:
        # One sweep of three points holds 10 and 24 GHz: an analysis costs far more to set
        # up than a frequency point, and ngspice's `ac lin 2` gives one point only.
        lines += [f"ac lin 3 {F_FT:g} {F_RF:g}", "write ac_rf.raw all",
                  f"noise v(out) VGa0 lin 1 {F_RF:g} {F_RF:g} 1", "write noise.raw all"]
    else:
        lines += [f"ac lin 1 {F_FT:g} {F_FT:g}", "write ac_rf.raw all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def drain_noise(noise, kind, npoints, deck):
    """S (A^2/Hz) of each point's copy a, from its device's part of the noise summary (V per
    root Hz over the 1 ohm summing load)."""
    out = []
    for p in range(npoints):
        key = f"onoise_n.xma{p}.n{kind.model}"
        if key not in noise:
            raise spice.SpiceError(f"{deck}: the noise summary has no {key}")
        out.append(abs(complex(noise[key][0])) ** 2)
    return out


def _frequencies(raw, expected, deck):
    got = np.real(raw.get("frequency", np.array([])))
    if len(got) != len(expected) or not np.allclose(got, expected, rtol=1e-9):
        raise spice.SpiceError(f"{deck}: a sweep holds {list(got)} Hz where {expected} is asked")


def run_points(cond, folder, points, kit=kitmod.KIT, kind=NMOS, full=True):
    """Runs the copies at `points` [(vds, vgs)] in `folder`; returns the deck and, for each
    point, ID (A, a magnitude) as "id" and the Y parameters as y_xy at 1 MHz, y_xy_ft at
    10 GHz, and with `full` y_xy_rf at 24 GHz and the drain's noise S (A^2/Hz) at 24 GHz as
    "s_d"."""
    copies = FULL_COPIES if full else SWITCH_COPIES
    deck = spice.write_deck(folder, kind.model.split("_")[-1],
                            deck_text(cond, points, kit, kind, full), kit)
    spice.run(deck)
    op = spice.read_raw(deck.parent / "op.raw")
    low = spice.read_raw(deck.parent / "ac_low.raw")
    rf = spice.read_raw(deck.parent / "ac_rf.raw")
    _frequencies(low, [F_LOW], deck)
    _frequencies(rf, [F_FT, (F_FT + F_RF) / 2, F_RF] if full else [F_FT], deck)
    sweeps = [("", low, "ac_low.raw", 0), ("_ft", rf, "ac_rf.raw", 0)]
    noise = None
    if full:
        sweeps.append(("_rf", rf, "ac_rf.raw", 2))
        raw = spice.read_raw(deck.parent / "noise.raw")
        _frequencies(raw, [F_RF], deck)
        noise = drain_noise(raw, kind, len(points), deck)
    out = []
    for p in range(len(points)):
        def current(raw, name, node, copy, k=0):
            key = f"i(v{node}{copy}{p})"
            if key not in raw:
                raise spice.SpiceError(f"{deck}: {name} has no {key}")
            return complex(-raw[key][k])
        r = {"id": kind.sign * current(op, "op.raw", "d", "a").real}
        for copy, (driven, sourced) in copies.items():
            for node in sourced:
                for tag, raw, name, k in sweeps:
                    r[f"y_{node}{driven}{tag}"] = current(raw, name, node, copy, k)
        if full:
            r["s_d"] = noise[p]
        out.append(r)
    return deck, out


def _finite(row, deck):
    bad = [k for k, v in row.items() if isinstance(v, float) and not math.isfinite(v)]
    if bad:
        raise spice.SpiceError(f"{deck}: {', '.join(bad)} not finite at {row}")
    return row


def _head(cond):
    return {"condition": cond.name, "process": cond.process, "temp_c": cond.temp,
            "vdd_v": cond.vdd, "w_um": W_UM, "ng": NG, "l_um": L_UM}


def characterise(cond, folder, kit=kitmod.KIT, kind=NMOS):
    """The bias table: one row per (VDS, VGS), VDS outer."""
    points = [(vds, vgs) for vds in vds_grid(cond) for vgs in vgs_grid(cond)]
    rows = []
    for first in range(0, len(points), CHUNK):
        chunk = points[first:first + CHUNK]
        deck, res = run_points(cond, folder / f"bias_{first}", chunk, kit, kind)
        rows += [bias_row(cond, vds, vgs, r, deck) for (vds, vgs), r in zip(chunk, res)]
    return rows


def bias_row(cond, vds, vgs, r, deck):
    """A table row from one point of run_points()."""
    ff_um = 1e15 / (2 * math.pi * F_LOW * W_UM)
    ff_um_rf = 1e15 / (2 * math.pi * F_RF * W_UM)
    four_kt = 4 * K_B * (cond.temp + 273.15)
    gm, gds = r["y_dg"].real, r["y_dd"].real
    # a zero ID, gds or gm gives inf or nan, which _finite turns into a SpiceError
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = float(np.divide(gm, r["id"]))
        gm_gds = float(np.divide(gm, gds))
        h21 = abs(np.divide(r["y_dg_ft"], r["y_gg_ft"]))
        rg = float(np.real(np.divide(1.0, r["y_gg_rf"])))
        gamma = float(np.divide(r["s_d"], four_kt * gm))
    return _finite({
        **_head(cond), "vds_v": vds, "vgs_v": vgs,
        "id_ua_um": r["id"] * 1e6 / W_UM, "gm_id": gm_id, "gm_ms": gm * 1e3,
        "gds_ms": gds * 1e3, "gm_gds": gm_gds, "ft_ghz": F_FT * float(h21) / 1e9,
        "cgg_ff_um": r["y_gg"].imag * ff_um, "cgd_ff_um": -r["y_gd"].imag * ff_um,
        "gmb_ms": r["y_db"].real * 1e3, "cgs_ff_um": -r["y_gs"].imag * ff_um,
        "csb_ff_um": -r["y_bs"].imag * ff_um, "cdb_ff_um": -r["y_bd"].imag * ff_um,
        "cds_ff_um": -r["y_ds"].imag * ff_um, "csd_ff_um": -r["y_sd"].imag * ff_um,
        "css24_ff_um": r["y_ss_rf"].imag * ff_um_rf, "cdd24_ff_um": r["y_dd_rf"].imag * ff_um_rf,
        "rg_ohm": rg, "sid_a2_hz_um": r["s_d"] / W_UM, "gamma": gamma,
    }, deck)


def characterise_pmos(cond, folder, kit=kitmod.KIT):
    """The pmos bias table, magnitudes throughout."""
    return characterise(cond, folder, kit, PMOS)


def characterise_switch(cond, folder, kit=kitmod.KIT):
    """The switch table at VDS = 0: one row per VGS."""
    points = [(0.0, vgs) for vgs in vgs_grid(cond)]
    deck, res = run_points(cond, folder / "switch", points, kit, NMOS, False)
    w = 2 * math.pi * F_LOW
    rows = []
    for (_, vgs), r in zip(points, res):
        with np.errstate(divide="ignore", invalid="ignore"):
            ron = float(np.divide(W_UM, r["y_dd"].real))
        rows.append(_finite({**_head(cond), "vgs_v": vgs, "ron_ohm_um": ron,
                             "cgg_ff_um": r["y_gg"].imag / w * 1e15 / W_UM}, deck))
    return rows
