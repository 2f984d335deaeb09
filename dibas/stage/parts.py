"""Device figures at one condition, read from the committed tables: npn13G2 by collector
current density and VCE, sg13_lv_nmos by VGS and VDS, rppd, rsil and cap_cmim.

Every lookup interpolates between table rows (log density and linear VCE for the HBT, linear
VGS and VDS for the MOS) and refuses a point outside the rows rather than extrapolate.
"""

import bisect
import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from dibas import kit as kitmod
from dibas import tables
from dibas.characterise.hbt import UNIT_UM2

K_B = 1.380649e-23
Q_E = 1.602176634e-19

HBT_COLUMNS = ("ic_ma", "ib_ua", "beta", "vbe_v", "gm_ms", "go_us", "ft_ghz", "cpi_ff",
               "cmu_ff", "cout_ff", "rb_ohm", "nfmin_db", "rn_ohm_unit", "gopt_ms_unit",
               "bopt_ms_unit")
MOS_COLUMNS = ("id_ua_um", "gm_id", "gm_ms", "gds_ms", "ft_ghz", "cgg_ff_um", "cgd_ff_um",
               "gmb_ms", "cgs_ff_um", "csb_ff_um", "cdb_ff_um", "rg_ohm", "sid_a2_hz_um",
               "gamma", "css24_ff_um", "cdd24_ff_um")
# The kit's RF MOS card puts a fixed gate resistance on each instance and a part that goes as
# 1 / (W L) (doc/characterisation.md): nmos and pmos.
RG_FIXED_OHM = {"nmos": 40.0, "pmos": 22.0}


class PartError(SystemExit):
    """A table that lacks what a lookup needs, or a point outside its rows."""


def kelvin(cond):
    return cond.temp + 273.15


def condition(name):
    """A sign-off corner (slow_hot) or one of the 27 condition names (ss_125_1v08)."""
    if name in kitmod.CORNERS:
        return kitmod.CORNERS[name]
    if name in kitmod.BY_NAME:
        return kitmod.BY_NAME[name]
    raise PartError(f"dibas: no corner or condition named {name!r}; use one of "
                    f"{', '.join(kitmod.CORNERS)} or a name such as tt_27_1v20")


def _rows(folder, device, cond, needed):
    rows = tables.read(Path(folder) / device / f"{cond.name}.csv")
    missing = [c for c in needed if c not in rows[0]]
    if missing:
        raise PartError(f"dibas: tables/{device}/{cond.name}.csv lacks {', '.join(missing)}; "
                        "`make tables` writes the current columns")
    for n, r in enumerate(rows, 2):
        bad = [c for c in needed if not isinstance(r[c], float) or not math.isfinite(r[c])]
        if bad:
            raise PartError(f"dibas: tables/{device}/{cond.name}.csv row {n}: "
                            f"{', '.join(bad)} is not a number")
    return rows


def rising_root(f, lo, hi, target, steps=60):
    """The x in [lo, hi] where the rising function f reaches target (bisection); None when
    target is outside f(lo) to f(hi)."""
    if not f(lo) <= target <= f(hi):
        return None
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if f(mid) < target else (lo, mid)
    return (lo + hi) / 2


def _between(grid, x, what):
    """Index i and weight t with x = grid[i] + t (grid[i+1] - grid[i]); grid ascending."""
    if not grid[0] - 1e-12 <= x <= grid[-1] + 1e-12:
        raise PartError(f"dibas: {what} = {x:.4g} is outside the table's "
                        f"{grid[0]:.4g} to {grid[-1]:.4g}")
    if len(grid) == 1:
        return 0, 0.0
    i = min(max(bisect.bisect_right(grid, x) - 1, 0), len(grid) - 2)
    return i, (x - grid[i]) / (grid[i + 1] - grid[i])


# ---- npn13G2 ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Hbt:
    """One npn13G2 at its operating point: totals for the device's Nx."""
    nx: int
    vce_v: float
    jc_ma_um2: float
    ic_ma: float
    ib_ua: float
    beta: float
    vbe_v: float
    gm_ms: float
    go_us: float
    ft_ghz: float
    cpi_ff: float
    cmu_ff: float
    cout_ff: float
    rb_ohm: float
    nfmin_db: float
    rn_ohm: float
    gopt_ms: float
    bopt_ms: float


class HbtTable:
    """The npn13G2 rows of one condition at one table Nx, on a (VCE, log jc) grid."""

    def __init__(self, cond, folder="tables", nx=4):
        rows = [r for r in _rows(folder, "hbt", cond, ("nx", "vce_v", "jc_ma_um2") + HBT_COLUMNS)
                if int(r["nx"]) == nx]
        if not rows:
            raise PartError(f"dibas: tables/hbt/{cond.name}.csv has no Nx = {nx} rows")
        self.cond, self.nx = cond, nx
        self.vces = sorted({r["vce_v"] for r in rows})
        self.by_vce = {v: sorted((r for r in rows if r["vce_v"] == v),
                                 key=lambda r: r["jc_ma_um2"]) for v in self.vces}

    def _at_vce(self, vce_rows, jc):
        lj = [math.log(r["jc_ma_um2"]) for r in vce_rows]
        i, t = _between(lj, math.log(jc), "npn13G2 collector density (ln mA/um^2)")
        a, b = vce_rows[i], vce_rows[i + 1] if len(vce_rows) > 1 else vce_rows[i]
        return {c: a[c] + t * (b[c] - a[c]) for c in HBT_COLUMNS}

    def at(self, jc, vce, nx):
        """The device of `nx` units at density jc (mA/um^2) and VCE; totals scale with nx
        from the table's Nx at the same density."""
        i, t = _between(self.vces, vce, "npn13G2 VCE (V)")
        lo = self._at_vce(self.by_vce[self.vces[i]], jc)
        hi = self._at_vce(self.by_vce[self.vces[min(i + 1, len(self.vces) - 1)]], jc)
        v = {c: lo[c] + t * (hi[c] - lo[c]) for c in HBT_COLUMNS}
        s = nx / self.nx
        # the noise columns are per emitter unit: Rn falls and Yopt grows with the units
        return Hbt(nx, vce, jc, v["ic_ma"] * s, v["ib_ua"] * s, v["beta"], v["vbe_v"],
                   v["gm_ms"] * s, v["go_us"] * s, v["ft_ghz"], v["cpi_ff"] * s,
                   v["cmu_ff"] * s, v["cout_ff"] * s, v["rb_ohm"] / s, v["nfmin_db"],
                   v["rn_ohm_unit"] / nx, v["gopt_ms_unit"] * nx, v["bopt_ms_unit"] * nx)

    def jc_range(self):
        return (max(min(r["jc_ma_um2"] for r in rows) for rows in self.by_vce.values()),
                min(max(r["jc_ma_um2"] for r in rows) for rows in self.by_vce.values()))

    def by_current(self, ic_ma, vce, nx):
        """The device carrying ic_ma (the table's jc is Ic over the units, so this is exact
        up to interpolation)."""
        return self.at(ic_ma / (nx * UNIT_UM2), vce, nx)

    def current_for_vbe(self, vbe, vce, nx, extra=lambda hbt: 0.0):
        """The device whose VBE plus extra(device) equals vbe (bisection in ln jc): the base
        and emitter drops go in `extra`."""
        lo, hi = (math.log(x) for x in self.jc_range())

        def f(u):
            hbt = self.at(math.exp(u), vce, nx)
            return hbt.vbe_v + extra(hbt)
        u = rising_root(f, lo, hi, vbe)
        if u is None:
            raise PartError(f"dibas: VBE {vbe:.4f} V is outside the npn13G2 table at "
                            f"{self.cond.name}, VCE {vce:.3f} V")
        return self.at(math.exp(u), vce, nx)


@lru_cache(maxsize=64)
def hbt_table(cond, folder="tables", nx=4):
    return HbtTable(cond, folder, nx)


# ---- sg13_lv_nmos ----------------------------------------------------------------------

@dataclass(frozen=True)
class Mos:
    """One sg13_lv_nmos of width w_um (L 0.13 um, rfmode=1) at its operating point."""
    w_um: float
    ng: int
    vgs_v: float
    vds_v: float
    id_ma: float
    gm_id: float
    gm_ms: float
    gds_ms: float
    gmb_ms: float
    ft_ghz: float
    cgs_ff: float
    cgd_ff: float
    css_ff: float        # the source's own capacitance at 24 GHz, every other pin AC-grounded
    cdd_ff: float        # the drain's likewise
    rg_ohm: float
    sid_a2_hz: float
    gamma: float

    @property
    def vdsat_v(self):
        """2 ID / gm, the square-law saturation voltage at this gm/ID."""
        return 2 / self.gm_id


class MosTable:
    """The rows of one condition of a MOS table (nmos or pmos), on a (VDS, VGS) grid; the
    pmos table holds magnitudes."""

    def __init__(self, cond, folder="tables", device="nmos"):
        rows = _rows(folder, device, cond, ("w_um", "ng", "vds_v", "vgs_v") + MOS_COLUMNS)
        self.cond, self.device = cond, device
        self.w_table, self.ng_table = rows[0]["w_um"], int(rows[0]["ng"])
        self.vdss = sorted({r["vds_v"] for r in rows})
        self.by_vds = {v: sorted((r for r in rows if r["vds_v"] == v), key=lambda r: r["vgs_v"])
                       for v in self.vdss}

    def _at_vds(self, vds_rows, vgs):
        grid = [r["vgs_v"] for r in vds_rows]
        i, t = _between(grid, vgs, f"{self.device} VGS (V)")
        a, b = vds_rows[i], vds_rows[i + 1]
        return {c: a[c] + t * (b[c] - a[c]) for c in MOS_COLUMNS}

    def values(self, vgs, vds):
        i, t = _between(self.vdss, vds, f"{self.device} VDS (V)")
        lo = self._at_vds(self.by_vds[self.vdss[i]], vgs)
        hi = self._at_vds(self.by_vds[self.vdss[min(i + 1, len(self.vdss) - 1)]], vgs)
        return {c: lo[c] + t * (hi[c] - lo[c]) for c in MOS_COLUMNS}

    def at(self, vgs, vds, w_um, ng):
        v = self.values(vgs, vds)
        s = w_um / self.w_table
        fixed = RG_FIXED_OHM[self.device]
        rg = fixed + (v["rg_ohm"] - fixed) * self.w_table / w_um
        return Mos(w_um, ng, vgs, vds, v["id_ua_um"] * w_um * 1e-3, v["gm_id"], v["gm_ms"] * s,
                   v["gds_ms"] * s, v["gmb_ms"] * s, v["ft_ghz"], v["cgs_ff_um"] * w_um,
                   v["cgd_ff_um"] * w_um, v["css24_ff_um"] * w_um, v["cdd24_ff_um"] * w_um, rg,
                   v["sid_a2_hz_um"] * w_um, v["gamma"])

    def vgs_for(self, id_ua_um, vds=None):
        """The VGS at which the density is id_ua_um: at a fixed VDS, or with VDS = VGS (a
        diode-connected replica) when vds is None. Bisection; the density rises with VGS."""
        grid = [r["vgs_v"] for r in self.by_vds[self.vdss[0]]]
        lo, hi = max(grid[0], 0.2 if vds is None else grid[0]), grid[-1]
        vgs = rising_root(lambda g: self.values(g, g if vds is None else vds)["id_ua_um"],
                          lo, hi, id_ua_um)
        if vgs is None:
            raise PartError(f"dibas: {self.device} density {id_ua_um:.4g} uA/um is outside the "
                            f"table at {self.cond.name}")
        return vgs


@lru_cache(maxsize=64)
def mos_table(cond, folder="tables", device="nmos"):
    return MosTable(cond, folder, device)


# ---- passives --------------------------------------------------------------------------

@dataclass(frozen=True)
class Passives:
    cond: kitmod.Condition
    row: dict

    def resistor_ohm(self, kind, w_um, l_um):
        """rsh l / (w + dw) + end / w, as the passives table defines it."""
        r = self.row
        return r[f"{kind}_ohm_sq"] * l_um / (w_um + r[f"{kind}_dw_um"]) + r[f"{kind}_end_ohm"] / w_um

    def cmim_ff(self, w_um, l_um):
        return self.row["cmim_ff_um2"] * w_um * l_um + self.row["cmim_ff_um"] * 2 * (w_um + l_um)

    def cmim_side_um(self, c_ff):
        """The side of the square cap_cmim of c_ff, rounded up to 0.01 um."""
        a, p = self.row["cmim_ff_um2"], self.row["cmim_ff_um"]
        side = (-4 * p + math.sqrt(16 * p * p + 4 * a * c_ff)) / (2 * a)
        return math.ceil(side * 100 - 1e-9) / 100


PASSIVE_COLUMNS = ("rppd_ohm_sq", "rppd_dw_um", "rppd_end_ohm", "rsil_ohm_sq", "rsil_dw_um",
                   "rsil_end_ohm", "cmim_ff_um2", "cmim_ff_um")


@lru_cache(maxsize=64)
def passives(cond, folder="tables"):
    rows = _rows(folder, "passives", cond, PASSIVE_COLUMNS)
    return Passives(cond, rows[0])


def thermal_voltage(cond):
    return K_B * kelvin(cond) / Q_E
