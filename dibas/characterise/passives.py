"""rppd and rsil sheet resistance, line width delta and end resistance, and cap_cmim area and
perimeter capacitance, at one condition (one row).

One ngspice run holds every device, each on its own source:
  - resistors (`XR a b 0 rppd w= l=`, the third pin is the substrate, grounded) at widths 1
    and 2 um and lengths 5 and 20 um, with 0.1 V across; op gives R = V / I. At each width
    the slope of R over length is rsh / (w + dw); the two widths separate the sheet
    resistance rsh (ohm per square of the effective width) from the line width delta dw.
    The kit's subcircuits widen the drawn line (by 12 nm for rppd, 20 nm for rsil), so R per
    drawn square at w = 1 um reads 1.2 % and 2 % under the kit's sheet resistance; with dw
    the table gives the kit's own figure. R at zero length is the end resistance, both
    contacts and heads together, at w = 1 um: the kit's end resistance goes as 1 / w, so the
    figure is also ohm um. A resistor of drawn w, l (um) is then
    rsh l / (w + dw) + end / w;
  - cap_cmim (`XC top bot cap_cmim w= l=`, top plate first, bottom plate grounded) at
    10 x 10 and 20 x 20 um, the top plate on an AC source; C = Im(y) / w at 100 MHz, where
    the kit's 55 mohm series resistance does not show. The two sizes give the area part
    (fF/um^2) and the perimeter part (fF per um of the perimeter 2 (w + l)): the kit's model
    has both (CJ and CJSW of its cmim_core card; the corners scale only the area part).
"""

import math

import numpy as np

from dibas import kit as kitmod
from dibas import spice

RES_KINDS = ("rppd", "rsil")
RES_W_UM = (1.0, 2.0)
RES_L_UM = (5.0, 20.0)
RES_V = 0.1
CAP_SIZES_UM = (10.0, 20.0)   # square plates, w = l
F_CAP = 100e6

COLUMNS = ["condition", "process", "temp_c", "vdd_v", "rppd_ohm_sq", "rppd_dw_um",
           "rppd_end_ohm", "rsil_ohm_sq", "rsil_dw_um", "rsil_end_ohm", "cmim_ff_um2",
           "cmim_ff_um"]


def deck_text(cond, kit=kitmod.KIT):
    lines = [f"rppd, rsil and cap_cmim, {cond.name}"] + kitmod.lib_lines(cond, kit)
    for kind in RES_KINDS:
        for i, w in enumerate(RES_W_UM):
            for k, l in enumerate(RES_L_UM):
                t = f"{kind}{i}{k}"
                lines += [f"VR{t} a{t} 0 dc {RES_V}", f"XR{t} a{t} 0 0 {kind} w={w:g}u l={l:g}u"]
    for k, s in enumerate(CAP_SIZES_UM):
        lines += [f"VC{k} t{k} 0 dc 0 ac 1", f"XC{k} t{k} 0 cap_cmim w={s:g}u l={s:g}u"]
    lines += [".control", "set num_threads=1", "op", "write op.raw all",
              f"ac lin 1 {F_CAP:g} {F_CAP:g}", "write ac.raw all", "quit", ".endc", ".end"]
    return "\n".join(lines)


def _trace(raw, key, deck, name):
    if key not in raw:
        raise spice.SpiceError(f"{deck}: {name} has no {key}")
    return complex(raw[key][0])


def characterise(cond, folder, kit=kitmod.KIT):
    """The condition's one row, as a list of one row like the other tables."""
    deck = spice.write_deck(folder, "passives", deck_text(cond, kit), kit)
    spice.run(deck)
    op = spice.read_raw(deck.parent / "op.raw")
    ac = spice.read_raw(deck.parent / "ac.raw")
    row = {"condition": cond.name, "process": cond.process, "temp_c": cond.temp,
           "vdd_v": cond.vdd}
    for kind in RES_KINDS:
        # the source's current flows out of its + node into the resistor: -i(V)
        r = np.array([[RES_V / -_trace(op, f"i(vr{kind}{i}{k})", deck, "op.raw").real
                       for k in range(len(RES_L_UM))] for i in range(len(RES_W_UM))])
        # ohm per um of length at each width: rsh / (w + dw)
        slope = (r[:, 1] - r[:, 0]) / (RES_L_UM[1] - RES_L_UM[0])
        rsh = (RES_W_UM[1] - RES_W_UM[0]) / (1 / slope[1] - 1 / slope[0])
        row[f"{kind}_ohm_sq"] = float(rsh)
        row[f"{kind}_dw_um"] = float(rsh / slope[0] - RES_W_UM[0])
        row[f"{kind}_end_ohm"] = float((r[0, 0] - slope[0] * RES_L_UM[0]) * RES_W_UM[0])
    w = 2 * math.pi * F_CAP
    c = [(-_trace(ac, f"i(vc{k})", deck, "ac.raw")).imag / w * 1e15
         for k in range(len(CAP_SIZES_UM))]
    # C = area * a + perimeter * p for each size: two equations, two unknowns
    a = np.array([[s * s, 4 * s] for s in CAP_SIZES_UM])
    area, perim = np.linalg.solve(a, np.array(c))
    row["cmim_ff_um2"] = float(area)
    row["cmim_ff_um"] = float(perim)
    bad = [k for k, v in row.items() if isinstance(v, float) and not math.isfinite(v)]
    if bad:
        raise spice.SpiceError(f"{deck}: {', '.join(bad)} not finite")
    return [row]
