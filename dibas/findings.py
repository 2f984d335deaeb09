"""Answers that the design review asked of the tables (DR3, DR10), at every condition.

DR3: the least VGS at which sg13_lv_nmos reaches fT >= 2 x 24 GHz, at VDS 0.5 V (the
review's question) and at VDS = the supply (the AC-coupled cascode of DR11 has its drain at VDD
through La and its source at VSS through Lfs), and the condition that needs the most.
DR10: fT of the Nx = 4 input pair at 0.26 mA, and at the PTAT current of the bench bias
(0.26 mA x T / 300 K), with VCE at the supply (the AC-coupled cascode leaves the HBT's
collector at about VDD), and the condition where it is least.
"""

from dibas import kit as kitmod
from dibas import tables

CASCODE_FT_GHZ = 48.0
CASCODE_VDS = 0.5
INPUT_NX = 4
INPUT_IC_MA = 0.26
INPUT_T_REF_K = 300.0


def cascode_vgs(folder, conditions, ft_ghz=CASCODE_FT_GHZ, vds=CASCODE_VDS):
    """{condition: least VGS with fT >= ft_ghz at VDS = vds (None: the supply), or None where
    no VGS up to the supply reaches it}."""
    out = {}
    for c in conditions:
        at = kitmod.BY_NAME[c].vdd if vds is None else vds
        rows = [r for r in tables.load(folder, "nmos", [c]) if abs(r["vds_v"] - at) < 1e-9]
        if not rows:
            raise tables.TableError(f"dibas: the nmos table of {c} has no rows at VDS {vds} V")
        out[c] = tables.least_crossing(rows, "vgs_v", "ft_ghz", ft_ghz)
    return out


def input_ft(folder, conditions, nx=INPUT_NX, ic_ma=INPUT_IC_MA, ptat=False):
    """{condition: (Ic in mA, fT in GHz)} for the input pair at VCE = the condition's supply;
    with ptat, Ic = ic_ma x T / 300 K."""
    out = {}
    for c in conditions:
        cond = kitmod.BY_NAME[c]
        rows = [r for r in tables.load(folder, "hbt", [c])
                if int(r["nx"]) == nx and abs(r["vce_v"] - cond.vdd) < 1e-9]
        if not rows:
            raise tables.TableError(f"dibas: the hbt table of {c} has no Nx {nx} rows at VCE = vdd")
        ic = ic_ma * (cond.temp + 273.15) / INPUT_T_REF_K if ptat else ic_ma
        out[c] = (ic, tables.interp(rows, "ic_ma", "ft_ghz", ic))
    return out


def report(folder="tables", conditions=None):
    """The findings as text lines: one line per condition, then the worst of each."""
    names = conditions or [c.name for c in kitmod.CONDITIONS]
    vgs = cascode_vgs(folder, names)
    vgs_top = cascode_vgs(folder, names, vds=None)
    flat = input_ft(folder, names)
    ptat = input_ft(folder, names, ptat=True)
    lines = ["VGS for NMOS fT >= 48 GHz at VDS 0.5 V and at VDS = vdd; input pair (Nx 4, "
             "VCE = vdd) fT at 0.26 mA and at 0.26 mA x T/300 K",
             f"{'condition':<13} {'VDS 0.5 V':>10} {'VDS vdd':>10} {'fT 0.26 mA':>11} "
             f"{'PTAT Ic':>9} {'fT PTAT':>9}"]

    def volts(v):
        return "none" if v is None else f"{v:.3f} V"
    for c in names:
        lines.append(f"{c:<13} {volts(vgs[c]):>10} {volts(vgs_top[c]):>10} "
                     f"{flat[c][1]:>7.1f} GHz {ptat[c][0]:>6.3f} mA {ptat[c][1]:>5.1f} GHz")
    # the worst: the greatest VGS (None, never reached, is worse than any VGS)
    for tag, got in (("vds_0v5", vgs), ("vds_vdd", vgs_top)):
        name, value = tables.worst(got, lambda v: float("inf") if v is None else v)
        short = [c for c, v in got.items() if v is None]
        lines.append(f"cascode_vgs_worst_{tag} = {volts(value)} ({name}; not reached at "
                     f"{len(short)} of {len(got)} conditions)")
    name, value = tables.worst(flat, lambda v: -v[1])
    lines.append(f"input_ft_026ma_least_ghz = {value[1]:.1f} ({name})")
    name, value = tables.worst(ptat, lambda v: -v[1])
    lines.append(f"input_ft_ptat_least_ghz = {value[1]:.1f} ({name}, Ic {value[0]:.3f} mA)")
    return lines
