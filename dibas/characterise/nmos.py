"""sg13_lv_nmos at L = 0.13 um by VGS and VDS, and as a switch at VDS = 0, at one condition.

The device is W = 10 um in ten 1 um fingers with rfmode=1, the kit's RF card (gate
resistance and substrate network) that the front-end's RF devices use. Source and bulk are
grounded.

characterise() gives the bias table (COLUMNS). One ngspice run holds two copies of the device
at each (VDS, VGS) point, each with its own DC sources: copy a has the gate source AC-driven,
copy b the drain source. The current out of a source's + node into the device is -i(V), so
  y11 = -i(VG, a), y21 = -i(VD, a), y12 = -i(VG, b), y22 = -i(VD, b), and
  - op: ID = -i(VD, a);
  - ac at 1 MHz (quasi-static): gm = Re y21, gds = Re y22, Cgg = Im y11 / w,
    Cgd = -Im y12 / w;
  - ac at 10 GHz: fT = f |y21 / y11| (the |h21| = 1 crossing reads about 20 % high in
    ngspice, so f |h21| at 10 GHz is used, as for the HBT).
VGS runs from 0 to the condition's supply in 25 mV steps (the supply included), at VDS 0.1,
0.3, 0.5 V, vdd/2 and vdd. gm/ID is kept at every point, weak inversion and VGS = 0 too, as
the ratio of the two simulated numbers.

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

characterise_switch() gives the switch table (SWITCH_COLUMNS) from a second, smaller run of
the same copies at VDS = 0 over the same VGS: Ron x W = W / Re y22 at 1 MHz, and Cgg per um.
"On" is the row at VGS = vdd and "off" the row at VGS = 0 (at 1 MHz the off row reads
4.9e9 ohm um at tt, near the 5e9 of DC; at 100 MHz the substrate network's loss read 1.4e9).

A value that is not finite fails with spice.SpiceError naming the deck.
"""

import math

import numpy as np

from dibas import kit as kitmod
from dibas import spice

W_UM = 10.0
NG = 10
L_UM = 0.13
DEVICE = f"sg13_lv_nmos w={W_UM:g}u l={L_UM:g}u ng={NG} rfmode=1"
VGS_STEP = 0.025
F_LOW, F_FT = 1e6, 10e9

COLUMNS = ["condition", "process", "temp_c", "vdd_v", "w_um", "ng", "l_um", "vds_v", "vgs_v",
           "id_ua_um", "gm_id", "gm_ms", "gds_ms", "gm_gds", "ft_ghz", "cgg_ff_um",
           "cgd_ff_um"]
SWITCH_COLUMNS = ["condition", "process", "temp_c", "vdd_v", "w_um", "ng", "l_um", "vgs_v",
                  "ron_ohm_um", "cgg_ff_um"]


def vgs_grid(cond):
    """0 to the supply in 25 mV steps, the supply itself included."""
    n = int(math.floor(cond.vdd / VGS_STEP + 1e-9))
    out = [round(k * VGS_STEP, 4) for k in range(n + 1)]
    if abs(out[-1] - cond.vdd) > 1e-9:
        out.append(cond.vdd)
    return out


def vds_grid(cond):
    return [0.1, 0.3, 0.5, round(cond.vdd / 2, 4), cond.vdd]


def deck_text(cond, points, kit=kitmod.KIT):
    """Copies a (gate driven) and b (drain driven) at each (vds, vgs) point; op and one ac
    point at each frequency, every result written to a raw file."""
    lines = [f"{DEVICE} Y parameters, {cond.name}"] + kitmod.lib_lines(cond, kit)
    for p, (vds, vgs) in enumerate(points):
        for c, (gac, dac) in (("a", (1, 0)), ("b", (0, 1))):
            t = f"{c}{p}"
            lines += [f"VG{t} g{t} 0 dc {vgs:.6g} ac {gac}",
                      f"VD{t} d{t} 0 dc {vds:.6g} ac {dac}",
                      f"XM{t} d{t} g{t} 0 0 {DEVICE}"]
    lines += [".control", "set num_threads=1", "op", "write op.raw all"]
    for tag, f in (("low", F_LOW), ("ft", F_FT)):
        lines += [f"ac lin 1 {f:g} {f:g}", f"write ac_{tag}.raw all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def run_points(cond, folder, points, kit=kitmod.KIT):
    """Runs the copies at `points` [(vds, vgs)] in `folder`; returns, for each point, ID (A)
    and the Y parameters at F_LOW (1 MHz) and 10 GHz as {name: complex}."""
    deck = spice.write_deck(folder, "nmos", deck_text(cond, points, kit), kit)
    spice.run(deck)
    op = spice.read_raw(deck.parent / "op.raw")
    ac = {tag: spice.read_raw(deck.parent / f"ac_{tag}.raw") for tag in ("low", "ft")}
    out = []
    for p in range(len(points)):
        def y(tag, src):
            key = f"i({src}{p})"
            if key not in ac[tag]:
                raise spice.SpiceError(f"{deck}: ac_{tag}.raw has no {key}")
            return complex(-ac[tag][key][0])
        key = f"i(vda{p})"
        if key not in op:
            raise spice.SpiceError(f"{deck}: op.raw has no {key}")
        out.append({"id": -float(np.real(op[key][0])),
                    "y11": y("low", "vga"), "y21": y("low", "vda"),
                    "y12": y("low", "vgb"), "y22": y("low", "vdb"),
                    "y11_ft": y("ft", "vga"), "y21_ft": y("ft", "vda")})
    return deck, out


def _finite(row, deck):
    bad = [k for k, v in row.items() if isinstance(v, float) and not math.isfinite(v)]
    if bad:
        raise spice.SpiceError(f"{deck}: {', '.join(bad)} not finite at {row}")
    return row


def _head(cond):
    return {"condition": cond.name, "process": cond.process, "temp_c": cond.temp,
            "vdd_v": cond.vdd, "w_um": W_UM, "ng": NG, "l_um": L_UM}


def characterise(cond, folder, kit=kitmod.KIT):
    """The bias table: one row per (VDS, VGS), VDS outer."""
    points = [(vds, vgs) for vds in vds_grid(cond) for vgs in vgs_grid(cond)]
    deck, res = run_points(cond, folder / "bias", points, kit)
    w = 2 * math.pi * F_LOW
    rows = []
    for (vds, vgs), r in zip(points, res):
        gm, gds = r["y21"].real, r["y22"].real
        # a zero ID or gds gives inf or nan, which _finite turns into a SpiceError
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = float(np.divide(gm, r["id"]))
            gm_gds = float(np.divide(gm, gds))
            h21 = abs(np.divide(r["y21_ft"], r["y11_ft"]))
        rows.append(_finite({
            **_head(cond), "vds_v": vds, "vgs_v": vgs,
            "id_ua_um": r["id"] * 1e6 / W_UM, "gm_id": gm_id, "gm_ms": gm * 1e3,
            "gds_ms": gds * 1e3, "gm_gds": gm_gds, "ft_ghz": F_FT * float(h21) / 1e9,
            "cgg_ff_um": r["y11"].imag / w * 1e15 / W_UM,
            "cgd_ff_um": -r["y12"].imag / w * 1e15 / W_UM,
        }, deck))
    return rows


def characterise_switch(cond, folder, kit=kitmod.KIT):
    """The switch table at VDS = 0: one row per VGS."""
    points = [(0.0, vgs) for vgs in vgs_grid(cond)]
    deck, res = run_points(cond, folder / "switch", points, kit)
    w = 2 * math.pi * F_LOW
    rows = []
    for (_, vgs), r in zip(points, res):
        with np.errstate(divide="ignore", invalid="ignore"):
            ron = float(np.divide(W_UM, r["y22"].real))
        rows.append(_finite({**_head(cond), "vgs_v": vgs, "ron_ohm_um": ron,
                             "cgg_ff_um": r["y11"].imag / w * 1e15 / W_UM}, deck))
    return rows
