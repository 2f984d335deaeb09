"""The input stage as DIBAS sees it: its bias at any of the 27 conditions and its small-signal
network, both from the device tables and the coil model alone.

The bias follows the reference's law (delta-VBE over rppd, so every mirrored current goes as
T / R(corner, T)): VB from a diode npn13G2, each side's collector current from VB less the base
and emitter drops, VG from a diode-connected sg13_lv_nmos replica and the cascode's current at
that VG. The network holds each device's linearised model at that point (the HBT's noise from
its tabulated noise parameters, the MOS's from its drain noise), the coils' nodal admittance
with their own capacitance, and the stand-in for the second stage's input; gain, S11 and NF
(referred to 290 K) follow from nodal solves at each frequency.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from dibas import kit as kitmod
from dibas.coils import tapped
from dibas.coils.model import metal_factor
from dibas.coils.spiral import TappedSpiral
from dibas.stage import network as net
from dibas.stage import parts

F0 = 24e9
BAND = tuple(float(f) for f in np.linspace(22e9, 26e9, 41))
Z0 = 50.0
T_REF_K = 300.15
LN_RATIO = math.log(8)
COILS = ("ld", "lfc", "lfs", "la")
IDEAL_Q = 25.0
IDEAL_FF_PER_NH = 20.0
BIAS_KEYS = ("ref_ma", "ref_nx", "casc_ma", "rep_w_um", "rep_ng", "ref_res_w_um",
             "ref_res_l_um", "ref_res_tt_ohm")
LOAD_KEYS = ("standin_r_ohm", "standin_c_ff")


class StageError(SystemExit):
    """A sizing or a condition that DIBAS cannot predict the input stage at."""


# ---- sizes -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sizes:
    """The input stage's sizing file as numbers (sizing/input_stage.toml)."""
    values: dict
    bias: dict
    load: dict

    @classmethod
    def load_file(cls, path):
        from dibas.sizing import load_sizes
        s = load_sizes(path)
        return cls.of(s)

    @classmethod
    def of(cls, s):
        plain = {k: v for k, v in s.items() if not isinstance(v, dict)}
        need = ["nx_p", "nx_n", "c1_w_um", "c1_l_um", "ce_w_um", "ce_l_um", "res_w_um", "res_l_um", "cc_w_um",
                "cc_l_um", "cf_w_um", "cf_l_um", "ct_w_um", "ct_l_um", "cg_w_um", "cg_l_um",
                "casc_w_um", "casc_l_um", "casc_ng"]
        need += [f"{c}_{p}" for c in COILS for p in ("w_um", "s_um", "d_um", "turns")]
        for table, keys, where in ((plain, need, "sizes"), (s.get("bias", {}), BIAS_KEYS, "[bias]"),
                                   (s.get("load", {}), LOAD_KEYS, "[load]")):
            missing = [k for k in keys if k not in table]
            if missing:
                raise StageError(f"dibas: the input stage's sizing lacks {where} "
                                 f"{', '.join(missing)}")
        return cls(plain, dict(s["bias"]), dict(s["load"]))

    @classmethod
    def from_params(cls, path, cell="input_stage"):
        """The sizes, bias and stand-in as `dibas params` wrote them beside the netlist
        (.param CELL_KEY = value), so that a prediction uses exactly what the benches use."""
        import re
        from pathlib import Path
        try:
            text = Path(path).read_text()
        except FileNotFoundError:
            raise StageError(f"dibas: no params file {path}")
        found = {}
        for n, line in enumerate(text.splitlines(), 1):
            if not line.strip() or line.startswith("*"):
                continue
            m = re.fullmatch(rf"\.param {cell}_(\w+) = (\S+)", line.strip())
            if not m:
                raise StageError(f"dibas: {path}:{n}: not a .param {cell}_KEY = value line")
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise StageError(f"dibas: {path}:{n}: {m.group(2)!r} is not a number")
        plain = {k: v for k, v in found.items() if k not in BIAS_KEYS + LOAD_KEYS}
        return cls.of({**plain, "bias": {k: found[k] for k in BIAS_KEYS if k in found},
                       "load": {k: found[k] for k in LOAD_KEYS if k in found}})

    def __getitem__(self, key):
        return self.values[key]

    def spiral(self, name):
        v = self.values
        return TappedSpiral(v[f"{name}_w_um"], v[f"{name}_s_um"], v[f"{name}_d_um"],
                            int(v[f"{name}_turns"]))

    def changed(self, values=None, bias=None, load=None):
        return Sizes({**self.values, **(values or {})}, {**self.bias, **(bias or {})},
                     {**self.load, **(load or {})})


# ---- bias --------------------------------------------------------------------------------

def reference_ma(cond, w_um, l_um, folder="tables"):
    """delta-VBE over the reference rppd at the condition: VT ln 8 / R, in mA."""
    r = parts.passives(cond, folder).resistor_ohm("rppd", w_um, l_um)
    return parts.thermal_voltage(cond) * LN_RATIO / r * 1e3


def law(sizes, cond, folder="tables"):
    """Each mirrored current at `cond` over its value at tt and 27 C: T / R(cond, T) over
    300.15 K / R(tt, 27 C), with R(tt, 27 C) as the sizing file gives it (ref_res_tt_ohm),
    which is what the benches divide by."""
    b = sizes.bias
    tt = parts.K_B * T_REF_K / parts.Q_E * LN_RATIO / b["ref_res_tt_ohm"] * 1e3
    return reference_ma(cond, b["ref_res_w_um"], b["ref_res_l_um"], folder) / tt


@dataclass(frozen=True)
class Side:
    hbt: parts.Hbt
    vb_v: float          # at the base pin, after R1's drop
    vc_v: float
    ve_v: float
    vce_v: float
    vbc_v: float


@dataclass(frozen=True)
class Bias:
    cond: kitmod.Condition
    law: float
    vb_v: float
    diode: parts.Hbt
    p: Side
    n: Side
    vg_v: float
    replica: parts.Mos
    casc_p: parts.Mos
    casc_n: parts.Mos
    vs_v: float

    @property
    def vds_margin_v(self):
        return min(m.vds_v - m.vdsat_v for m in (self.casc_p, self.casc_n))

    def figures(self):
        return {"ic_p_ma": self.p.hbt.ic_ma, "ic_n_ma": self.n.hbt.ic_ma,
                "id_casc_ma": (self.casc_p.id_ma + self.casc_n.id_ma) / 2,
                "vce_min_v": min(self.p.vce_v, self.n.vce_v),
                "vbc_max_v": max(self.p.vbc_v, self.n.vbc_v),
                "vgs_min_v": min(self.casc_p.vgs_v, self.casc_n.vgs_v),
                "vds_margin_min_v": self.vds_margin_v,
                "casc_ft_min_ghz": min(self.casc_p.ft_ghz, self.casc_n.ft_ghz),
                "vg_v": self.vg_v, "vb_v": self.vb_v}


def _dc_ohm(coil, k):
    """(each arm's DC resistance, the common arm's) of a centre-tapped coil at metal factor k."""
    z = coil.pair.z_matrix(1.0, k).real
    return z[0, 0] - z[0, 1], z[0, 1]


def coils_of(sizes):
    out = {}
    for name in COILS:
        try:
            out[name] = tapped.coil(sizes.spiral(name))
        except (ValueError, SystemExit) as e:
            raise StageError(f"dibas: coil {name}: {e}")
    return out


def metal(cond):
    return metal_factor(cond.temp, kitmod.rs_tm2(cond))


def solve_bias(sizes, cond, folder="tables", coils=None, bias_law=None, fold="nmos"):
    """The stage's operating point at `cond` from the tables. bias_law(sizes, cond) gives the
    mirror ratio (default the reference's law). With fold = "pmos" the collector feeds the
    source of a common-gate sg13_lv_pmos directly, Lfc carries both currents, and La returns
    the PMOS's drain to VSS."""
    coils = coils or coils_of(sizes)
    b = sizes.bias
    k_law = law(sizes, cond, folder) if bias_law is None else bias_law(sizes, cond)
    k = metal(cond)
    vdd = cond.vdd
    hbts = parts.hbt_table(cond, folder)
    r_base = parts.passives(cond, folder).resistor_ohm("rppd", sizes["res_w_um"],
                                                      sizes["res_l_um"])

    # the reference diode: the ideal current feeds collector and base; a pair at the diode's
    # Nx carries about ref_ma, and a pair HBT of another Nx its share by area
    i_diode = b["ref_ma"] * k_law
    ref_nx = int(b["ref_nx"])
    ic = i_diode
    vce = 0.85
    for _ in range(30):
        diode = hbts.by_current(ic, vce, ref_nx)
        ic = i_diode / (1 + 1 / diode.beta)
        vce = diode.vbe_v
    diode = hbts.by_current(ic, vce, ref_nx)
    vb = diode.vbe_v

    arm_e, common_e = _dc_ohm(coils["ld"], k)
    arm_c, common_c = _dc_ohm(coils["lfc"], k)

    def side(nx, i_fold_ma=0.0):
        vce = vdd
        for _ in range(6):
            def extra(h, vce=vce):
                ie = (h.ic_ma + h.ib_ua * 1e-3) * 1e-3
                return h.ib_ua * 1e-6 * r_base + ie * (arm_e + 2 * common_e)
            h = hbts.current_for_vbe(vb, vce, nx, extra)
            ie = (h.ic_ma + h.ib_ua * 1e-3) * 1e-3
            ve = ie * (arm_e + 2 * common_e)
            vc = vdd - (h.ic_ma + i_fold_ma) * 1e-3 * (arm_c + 2 * common_c)
            vce = vc - ve
        base = vb - h.ib_ua * 1e-6 * r_base
        return Side(h, base, vc, ve, vce, base - vc)

    if fold == "pmos":
        return _pmos_fold(sizes, cond, folder, coils, k_law, k, vb, diode, side)
    p, n = side(int(sizes["nx_p"])), side(int(sizes["nx_n"]))

    # the cascode's gate from its replica, then each cascode at that gate
    mos = parts.mos_table(cond, folder)
    i_rep = b["casc_ma"] * k_law * b["rep_w_um"] / sizes["casc_w_um"]
    vg = mos.vgs_for(i_rep * 1e3 / b["rep_w_um"])
    replica = mos.at(vg, vg, b["rep_w_um"], int(b["rep_ng"]))
    arm_s, common_s = _dc_ohm(coils["lfs"], k)
    arm_d, common_d = _dc_ohm(coils["la"], k)
    w, ng = sizes["casc_w_um"], int(sizes["casc_ng"])
    casc = mos.at(vg, vdd, w, ng)
    for _ in range(10):
        vs = casc.id_ma * 1e-3 * (arm_s + 2 * common_s)
        vd = vdd - casc.id_ma * 1e-3 * (arm_d + 2 * common_d)
        casc = mos.at(vg - vs, vd - vs, w, ng)
    return Bias(cond, k_law, vb, diode, p, n, vg, replica, casc, casc, vs)


PMOS_GATE_MIN_V = 0.2     # the NMOS sink that would set the PMOS gate needs this much


def _pmos_fold(sizes, cond, folder, coils, k_law, k, vb, diode, side):
    b = sizes.bias
    vdd = cond.vdd
    mos = parts.mos_table(cond, folder, "pmos")
    i_rep = b["casc_ma"] * k_law * b["rep_w_um"] / sizes["casc_w_um"]
    vsg = mos.vgs_for(i_rep * 1e3 / b["rep_w_um"])
    replica = mos.at(vsg, vsg, b["rep_w_um"], int(b["rep_ng"]))
    vg = vdd - vsg
    arm_d, common_d = _dc_ohm(coils["la"], k)
    w, ng = sizes["casc_w_um"], int(sizes["casc_ng"])
    i_p = b["casc_ma"] * k_law
    for _ in range(10):
        p = side(int(sizes["nx_p"]), i_p)
        vd = i_p * 1e-3 * (arm_d + 2 * common_d)
        casc = mos.at(p.vc_v - vg, p.vc_v - vd, w, ng)
        i_p = casc.id_ma
    n = side(int(sizes["nx_n"]), i_p)
    return Bias(cond, k_law, vb, diode, p, n, vg, replica, casc, casc, p.vc_v)


# ---- the network -------------------------------------------------------------------------

def hbt_y(h, f):
    """The common-emitter two-port Y (ports B-E and C-E) of the hybrid pi: gm, g_pi, C_pi and
    C_mu at the internal base, go, and rb in series with the base. The table's rb is
    Re(1 / y11) at 24 GHz, which holds the intrinsic input's own real part; that part is
    taken off."""
    w = 2 * math.pi * f
    gm = h.gm_ms * 1e-3
    gpi = gm / h.beta
    cpi, cmu = h.cpi_ff * 1e-15, h.cmu_ff * 1e-15
    go = h.go_us * 1e-6
    yin = gpi + 1j * 2 * math.pi * 24e9 * (cpi + cmu)
    rb = max(h.rb_ohm - (1 / yin).real, 0.0)
    yi = np.array([[gpi + 1j * w * (cpi + cmu), -1j * w * cmu],
                   [gm - 1j * w * cmu, go + 1j * w * cmu]])
    z = np.linalg.inv(yi)
    z[0, 0] += rb
    return np.linalg.inv(z)


def hbt_noise(h, y):
    """Correlation (A^2/Hz) of the noise currents into B and into C (each from E) of the
    device, from its noise parameters at 290 K: chain sources en and in = Ycor en + iu, so
    i_B = in - y11 en and i_C = -y21 en."""
    n0 = 4 * parts.K_B * 290.0
    rn = h.rn_ohm
    gopt, bopt = h.gopt_ms * 1e-3, h.bopt_ms * 1e-3
    fmin = 10 ** (h.nfmin_db / 10)
    gcor = (fmin - 1) / (2 * rn) - gopt
    ycor = complex(gcor, -bopt)
    gu = rn * (gopt ** 2 - gcor ** 2)
    see = n0 * rn
    sii = n0 * gu + abs(ycor) ** 2 * see
    c = ycor * see                         # E[in en*]
    y11, y21 = y[0, 0], y[1, 0]
    s11 = sii + abs(y11) ** 2 * see - 2 * (np.conj(y11) * c).real
    s22 = abs(y21) ** 2 * see
    s12 = np.conj(y21) * (y11 * see - c)
    return np.array([[s11, s12], [np.conj(s12), s22]])


def add_hbt(network, h, b, c, e, label):
    y = hbt_y(h, network.f)
    ind = np.array([[y[0, 0], y[0, 1], -(y[0, 0] + y[0, 1])],
                    [y[1, 0], y[1, 1], -(y[1, 0] + y[1, 1])],
                    [-(y[0, 0] + y[1, 0]), -(y[0, 1] + y[1, 1]), y.sum()]])
    network.matrix([b, c, e], ind)
    network.capacitor(c, "0", max(h.cout_ff - h.cmu_ff, 0.0) * 1e-15)
    network.noise_currents([(b, e), (c, e)], hbt_noise(h, y), label)


def add_mos(network, m, g, d, s, tag):
    """The MOS with its gate behind rg (noiseless here: the table's drain noise holds the gate
    resistance's), Cgs and Cgd, and each of source and drain given its own capacitance at
    24 GHz as the table reads it: the rest of that node's capacitance goes to ground, and may
    be negative, since the RF card is not quasi-static there."""
    gi = f"{tag}.gi"
    network.resistor(g, gi, max(m.rg_ohm, 1e-3))
    network.capacitor(gi, s, m.cgs_ff * 1e-15)
    network.capacitor(gi, d, m.cgd_ff * 1e-15)
    network.vccs(d, s, gi, s, m.gm_ms * 1e-3)
    network.vccs(d, s, "0", s, m.gmb_ms * 1e-3)
    network.admittance(d, s, m.gds_ms * 1e-3)
    network.capacitor(s, "0", (m.css_ff - m.cgs_ff) * 1e-15)
    network.capacitor(d, "0", (m.cdd_ff - m.cgd_ff) * 1e-15)
    network.noise_currents([(d, s)], [[m.sid_a2_hz]], f"{tag} drain")


def add_coil(network, coil, la, lb, lc, k, temp_k, label, ideal=None):
    """A centre-tapped coil between la and lb with its tap at lc (the substrate is ground).
    With ideal = (L per side in H, Q), two uncoupled ideal arms with series R instead."""
    if ideal is None:
        network.matrix([la, lb, lc], coil._y_nodes(network.f, k), temp_k, label)
        return
    l_side, q = ideal
    for a in (la, lb):
        z = 2 * math.pi * F0 * l_side / q + 1j * network.w * l_side
        network.admittance(a, lc, 1 / z)
        # the old scripts' own capacitance: 20 fF per nH at each end
        network.capacitor(a, "0", IDEAL_FF_PER_NH * l_side * 1e9 * 1e-15)
        network.noise_currents([(a, lc)], [[4 * parts.K_B * temp_k * (1 / z).real]], label)


@dataclass
class Stage:
    """The input stage at one condition: sizes, bias, coils and what the network takes."""
    sizes: Sizes
    cond: kitmod.Condition
    folder: str = "tables"
    ideal_coils: bool = False
    bias_law: object = None
    fold: str = "nmos"
    coils: dict = field(default=None)
    bias: Bias = field(default=None)

    def __post_init__(self):
        self.coils = self.coils or coils_of(self.sizes)
        self.bias = self.bias or solve_bias(self.sizes, self.cond, self.folder, self.coils,
                                            self.bias_law, self.fold)
        self.k = metal(self.cond)
        self.temp_k = parts.kelvin(self.cond)
        self.pas = parts.passives(self.cond, self.folder)

    def ideal(self, name):
        if not self.ideal_coils:
            return None
        return (self.coils[name].l_ph("diff") / 2 * 1e-12, IDEAL_Q)

    def network(self, f, source=True):
        """The stage at frequency f; with `source`, 50 ohm from each input to ground (the
        source's own noise is added separately, at 290 K)."""
        s, b, t = self.sizes, self.bias, self.temp_k
        n = net.Network(f)
        c1 = self.pas.cmim_ff(s["c1_w_um"], s["c1_l_um"]) * 1e-15
        cc = self.pas.cmim_ff(s["cc_w_um"], s["cc_l_um"]) * 1e-15
        cf = self.pas.cmim_ff(s["cf_w_um"], s["cf_l_um"]) * 1e-15
        ct = self.pas.cmim_ff(s["ct_w_um"], s["ct_l_um"]) * 1e-15
        cg = self.pas.cmim_ff(s["cg_w_um"], s["cg_l_um"]) * 1e-15
        r_base = self.pas.resistor_ohm("rppd", s["res_w_um"], s["res_l_um"])

        # input pair, cross-coupling and base feed
        add_hbt(n, b.p.hbt, "bp", "cp", "ep", "Q1")
        add_hbt(n, b.n.hbt, "bn", "cn", "en", "Q2")
        n.capacitor("ep", "bn", c1)
        n.capacitor("en", "bp", c1)
        n.capacitor("ep", "en", self.pas.cmim_ff(s["ce_w_um"], s["ce_l_um"]) * 1e-15)
        n.resistor("vb", "bp", r_base, t, "R1")
        n.resistor("vb", "bn", r_base, t, "R2")
        d = b.diode
        n.admittance("vb", "0", d.gm_ms * 1e-3 * (1 + 1 / d.beta)
                     + 1j * n.w * (d.cpi_ff + d.cout_ff) * 1e-15)
        n.noise_currents([("vb", "0")], [[2 * parts.Q_E * d.ic_ma * 1e-3]], "VB diode")

        # coils, the coupling and tuning caps
        add_coil(n, self.coils["ld"], "ep", "en", "0", self.k, t, "Ld",
                 self.ideal("ld"))
        add_coil(n, self.coils["lfc"], "cp", "cn", "0", self.k, t, "Lfc",
                 self.ideal("lfc"))
        if self.fold == "nmos":
            add_coil(n, self.coils["lfs"], "sp", "sn", "0", self.k, t, "Lfs",
                     self.ideal("lfs"))
        add_coil(n, self.coils["la"], "op", "on", "0", self.k, t, "La",
                 self.ideal("la"))
        if self.fold == "nmos":
            n.capacitor("cp", "sp", cc)
            n.capacitor("cn", "sn", cc)
            source_p, source_n = "sp", "sn"
        else:
            source_p, source_n = "cp", "cn"
        n.capacitor("cp", "cn", cf)
        n.capacitor("op", "on", ct)

        # cascodes, their gate bypass and replica
        add_mos(n, b.casc_p, "vg", "op", source_p, "m1")
        add_mos(n, b.casc_n, "vg", "on", source_n, "m2")
        n.capacitor("vg", "0", 2 * cg)
        r = b.replica
        n.admittance("vg", "0", (r.gm_ms + r.gds_ms) * 1e-3
                     + 1j * n.w * (r.cgs_ff + r.cdd_ff) * 1e-15)
        n.noise_currents([("vg", "0")], [[r.sid_a2_hz]], "VG replica")

        # the stand-in for the second stage's input: noiseless
        for o in ("op", "on"):
            n.admittance(o, "0", 1 / self.sizes.load["standin_r_ohm"]
                         + 1j * n.w * self.sizes.load["standin_c_ff"] * 1e-15)
        if source:
            n.admittance("ep", "0", 1 / Z0)
            n.admittance("en", "0", 1 / Z0)
        return n

    def gain(self, f=F0):
        """|v(OP) - v(ON)| over the differential source EMF."""
        n = self.network(f)
        v = n.solve({"ep": 0.5 / Z0, "en": -0.5 / Z0})
        return abs(v("op") - v("on"))

    def s11(self, f):
        n = self.network(f, source=False)
        z = np.zeros((2, 2), dtype=complex)
        for j, port in enumerate(("ep", "en")):
            v = n.solve({port: 1.0})
            z[0, j], z[1, j] = v("ep"), v("en")
        return net.s_dd11(z, Z0)

    def noise_factor(self, f):
        """F referred to a 290 K source: 1 + the stage's output noise over the source's."""
        n = self.network(f)
        dut, _ = n.output_noise("op", "on")
        v, w = n.solve({"ep": 1.0}), n.solve({"en": 1.0})
        source = 4 * parts.K_B * 290.0 / Z0 * (abs(v("op") - v("on")) ** 2
                                                 + abs(w("op") - w("on")) ** 2)
        return 1 + dut / source

    def noise_parts(self, f=F0):
        """Each noise source's share of the stage's output noise, summed by label."""
        total, each = self.network(f).output_noise("op", "on")
        out = {}
        for label, p in each:
            out[label] = out.get(label, 0.0) + p / total
        return out


# ---- the figures ---------------------------------------------------------------------------

def predict(sizes, cond, folder="tables", ideal_coils=False, bias_law=None, coils=None,
            fold="nmos"):
    """Every figure that `dibas predict` prints, as {name: value}."""
    st = Stage(sizes, cond, folder, ideal_coils, bias_law, fold, coils)
    s11 = [net.db20(st.s11(f)) for f in BAND]
    nf = [net.db10(st.noise_factor(f)) for f in BAND]
    i24 = BAND.index(F0) if F0 in BAND else int(np.argmin([abs(f - F0) for f in BAND]))
    out = {"gain_db": net.db20(st.gain(F0)), "nf_db": nf[i24],
           "nf_max_db": net.worst(nf)[1], "s11_max_db": net.worst(s11)[1],
           "s11_24_db": s11[i24]}
    out.update(st.bias.figures())
    return out, st


def ptat_law(sizes, cond):
    """The old scripts' bias: I x T / 300.15 K, no resistor."""
    return parts.kelvin(cond) / T_REF_K


def typical_condition(cond):
    """The tt condition at the corner's temperature and supply."""
    return kitmod.Condition("tt", cond.temp, cond.vdd)
