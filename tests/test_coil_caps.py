"""The coils' own capacitances: the fit against the field solve, its coefficient table, and the
subcircuits of models/inductors.spice with them in ngspice against the Python models' port
impedance."""

import math
import tomllib

import numpy as np
import pytest

from dibas import spice, tables
from dibas.coils import caps, fit, subckt, tapped
from dibas.coils import model as ind
from dibas.coils.spiral import Spiral, TappedSpiral

# la and ld of sizing/inductors.toml, and a two-turn spiral that resonates inside the band
SPIRALS = [Spiral(20, 2, 75.79, 1), Spiral(6, 3, 39.52, 2), Spiral(3, 2, 120, 2)]
# spiral_diff's coil, and two that resonate inside the band in differential mode
COILS = [TappedSpiral(6, 2.5, 40, 2), TappedSpiral(10, 3, 80, 2), TappedSpiral(12, 2, 140, 2)]
BAND = (12.2e9, 51.2e9)        # 22 to 26 GHz over every temperature and metal corner
AGREEMENT = 0.01               # |Z_ngspice / Z_model - 1|: 1 % in magnitude, 0.01 rad in phase
SRF_AGREEMENT = 0.02


# ---- the fit -------------------------------------------------------------------------

@pytest.mark.parametrize("kind", caps.KINDS, ids=lambda k: f"{k[0]}-{k[1]}")
def test_the_fit_meets_the_field_solve_on_held_out_coils(kind):
    coils = caps.geometries(kind, "held_out")
    assert len(coils) >= caps.HELD_OUT_COUNT
    err, element, sp = caps.worst(caps.coefficients(), coils)
    assert abs(err) <= caps.TOLERANCE, (element, sp)


def test_held_out_coils_are_not_fitted():
    for kind in caps.KINDS:
        assert not set(caps.geometries(kind, "held_out")) & set(caps.geometries(kind, "fit"))


def test_the_committed_coefficients_are_a_fresh_fit():
    fresh = {kind: caps.fit_kind(kind) for kind in caps.KINDS}
    for kind in caps.KINDS:
        for sp in caps.geometries(kind, "held_out")[::15]:
            assert caps.evaluate(fresh, sp) == pytest.approx(caps.capacitances(sp), rel=1e-7)


@pytest.mark.parametrize("factor, refused", [(1.001, True), (0.999, False)])
def test_the_tolerance_just_past_its_limit_in_both_signs(factor, refused):
    sp = SPIRALS[0]
    for sign in (1, -1):
        found = (sign * factor * caps.TOLERANCE, "c_ox", sp)
        if refused:
            with pytest.raises(fit.FitError, match=r"off the field solve, more than 0\.1 %"):
                caps.refuse_beyond(found)
        else:
            assert caps.refuse_beyond(found) == found
    with pytest.raises(fit.FitError):
        caps.refuse_beyond((math.nan, "c_winding", sp))


def test_the_worst_is_the_largest_difference_in_either_order(monkeypatch):
    a, b = SPIRALS[0], SPIRALS[1]
    theta = caps.coefficients()
    off = {a: 1.002, b: 0.997}
    monkeypatch.setattr(caps, "reference",
                        lambda sp: tuple(c / off[sp] for c in caps.evaluate(theta, sp)))
    for order in ([a, b], [b, a]):
        err, element, sp = caps.worst(theta, order)
        assert sp == b and err == pytest.approx(-0.003, rel=1e-9)


def test_the_reference_is_continuous_at_the_least_span():
    """A centre-tapped coil at its least d faces its turns as it does a step above it."""
    for w, s in ((6, 2.5), (10, 5), (2.5, 2)):
        d_min = TappedSpiral(w, s, 1000.0, 2).d_min
        at, above = (tapped.capacitances_ff(TappedSpiral(w, s, d, 2))
                     for d in (d_min, round(d_min + 0.01, 2)))
        assert at == pytest.approx(above, rel=2e-3)


def test_the_models_take_the_fit():
    for sp in SPIRALS:
        m = ind.model(sp)
        assert (m.c_winding_ff, m.c_ox_ff) == caps.capacitances(sp)
        assert caps.capacitances(sp) == pytest.approx(ind.capacitances_ff(sp), rel=caps.TOLERANCE)
    for t in COILS:
        c = tapped.coil(t)
        assert (c.c_winding_ff, c.c_ox_ff) == caps.capacitances(t)


def test_a_coil_of_no_fitted_kind_fails():
    with pytest.raises(fit.FitError, match="no capacitance fit for inductor3 with 4 turn"):
        caps.capacitances(TappedSpiral(6, 2.5, 60, 4))


# ---- the coefficient table -----------------------------------------------------------

def _write(path, rows):
    tables.write(path, ["kind", "nr_r", "element", "term", "coefficient"], rows, "t", "t", "t")
    return str(path)


def _rows():
    return tables.read(caps.COEFFICIENTS)


@pytest.mark.parametrize("garble, says", [
    (lambda rows: rows[:-1], "terms of inductor3 with 2 turn"),
    (lambda rows: [dict(r, term="c*c") if i == 3 else r for i, r in enumerate(rows)],
     "terms of inductor2 with 1 turn"),
    (lambda rows: [dict(r, coefficient="many") if i == 40 else r for i, r in enumerate(rows)],
     "is not a number"),
    (lambda rows: [dict(r, coefficient="inf") if i == 40 else r for i, r in enumerate(rows)],
     "is not a number"),
    (lambda rows: rows + [dict(rows[0], kind="inductor4")], "1 rows of no kind"),
    (lambda rows: [dict(r, kind="inductor3") if r["kind"] == "inductor2" else r for r in rows],
     "terms of inductor2 with 1 turn"),
])
def test_a_garbled_table_fails(tmp_path, garble, says):
    path = _write(tmp_path / "fit_caps.csv", garble(_rows()))
    with pytest.raises(fit.FitError, match=says):
        caps.coefficients(path)


def test_a_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "fit_caps.csv"
    _write(path, _rows())
    path.write_text(path.read_text() + "inductor2,1,c_ox\n")
    with pytest.raises(fit.FitError, match="run dibas coil-fit --caps"):
        caps.coefficients(str(path))


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no capacitance table"):
        caps.coefficients(str(tmp_path / "none.csv"))
    with pytest.raises(fit.FitError, match="no capacitance table"):
        subckt.subckt(caps_path=str(tmp_path / "none.csv"))


# ---- the subcircuits in ngspice ------------------------------------------------------

def _size(sp):
    return f"w={sp.w}u s={sp.s}u d={sp.d}u nr_r={sp.nr_r} rs_tm2=0.011"


def _run(folder, instances, analysis, probes, raw=True):
    """One deck of coils; returns the raw file's traces, or the printed values."""
    models = folder / "inductors.spice"
    subckt.write(models)
    body = ["coils with their own capacitance", f".include {models}", ".temp 27", *instances,
            ".control", "set num_threads=1", analysis]
    if raw:
        body += [f"write {folder / 'z.raw'} {' '.join(probes)}"]
    else:
        for name, expression in probes.items():
            body += [f"let {name} = {expression}", f"print {name}"]
    body += ["quit", ".endc", ".end"]
    out = dict(spice.run(spice.write_deck(folder, "z", "\n".join(body))))
    return spice.read_raw(folder / "z.raw") if raw else out


def _decks():
    """Each spiral driven at LA; each coil LA against LB with the tap free (diff) and LA and
    LB tied against the tap (cm). A 1 Tohm resistor gives the free coil a DC path."""
    lines, probes = [], {}
    for i, sp in enumerate(SPIRALS):
        lines += [f"I{i} 0 s{i} dc 0 ac 1", f"X{i} s{i} 0 0 inductor2 {_size(sp)}"]
        probes[("s", i)] = f"v(s{i})"
    for i, t in enumerate(COILS):
        lines += [f"Id{i} b{i} a{i} dc 0 ac 1", f"Xd{i} a{i} c{i} b{i} 0 inductor3 {_size(t)}",
                  f"Rd{i} a{i} 0 1e12",
                  f"Ic{i} 0 m{i} dc 0 ac 1", f"Xc{i} m{i} 0 m{i} 0 inductor3 {_size(t)}"]
        probes[("diff", i)] = f"v(a{i})-v(b{i})"
        probes[("cm", i)] = f"v(m{i})"
    return lines, probes


def _impedances(data, probes):
    return {key: data[f"v(s{key[1]})"] if key[0] == "s" else
            data[f"v(a{key[1]})"] - data[f"v(b{key[1]})"] if key[0] == "diff" else
            data[f"v(m{key[1]})"] for key in probes}


def _model(key, f):
    kind, i = key
    if kind == "s":
        return ind.model(SPIRALS[i]).z_port(f)
    return tapped.coil(COILS[i]).z_port(f, kind)


def _first_resonance(freqs, z):
    """Where the reactance first falls through zero, linear between the two points."""
    x = z.imag
    k = np.flatnonzero((x[:-1] > 0) & (x[1:] <= 0))
    if not len(k):
        return math.inf
    k = k[0]
    return freqs[k] + (freqs[k + 1] - freqs[k]) * x[k] / (x[k] - x[k + 1])


def within(got, want, limit=AGREEMENT):
    return abs(got / want - 1) <= limit


def test_within_just_past_its_limit():
    z = 3 + 40j
    for err in (0.0099, -0.0099, 0.0099j, -0.0099j):
        assert within(z * (1 + err), z)
    for err in (0.0101, -0.0101, 0.0101j, -0.0101j):
        assert not within(z * (1 + err), z)


def test_the_subcircuits_port_impedance_meets_the_models_over_the_band(tmp_path):
    lines, probes = _decks()
    freqs = np.linspace(*BAND, 40)
    data = _run(tmp_path, lines, f"ac lin 40 {BAND[0]:g} {BAND[1]:g}",
                [f"v({n}{i})" for n in "sabm" for i in range(3)])
    assert np.allclose(data["frequency"].real, freqs, rtol=1e-9)
    misses = []
    for key, z in _impedances(data, probes).items():
        for f, got in zip(freqs, z):
            want = _model(key, f)
            if not within(got, want):
                misses.append((key, f / 1e9, abs(got / want - 1)))
    assert not misses


def test_the_subcircuits_self_resonance_meets_the_models(tmp_path):
    lines, probes = _decks()
    data = _run(tmp_path, lines, "ac dec 2000 5e9 400e9",
                [f"v({n}{i})" for n in "sabm" for i in range(3)])
    freqs = data["frequency"].real
    found = {}
    for key, z in _impedances(data, probes).items():
        kind, i = key
        want = (ind.model(SPIRALS[i]).srf_ghz() if kind == "s"
                else tapped.coil(COILS[i]).srf_ghz(kind)) * 1e9
        got = _first_resonance(freqs, z)
        found[key] = got / want - 1
        assert abs(got / want - 1) <= SRF_AGREEMENT, (key, got / 1e9, want / 1e9)
    # the band holds some of them, as the fold tanks' coils sit near their resonance
    inside = [key for key in found if key[0] != "cm" and
              BAND[0] < (ind.model(SPIRALS[key[1]]).srf_ghz() if key[0] == "s" else
                         tapped.coil(COILS[key[1]]).srf_ghz("diff")) * 1e9 < BAND[1]]
    assert len(inside) >= 3


def test_the_subcircuits_elements_equal_the_models(tmp_path):
    """C_w, each C_ox part and the shield's resistance of the marker's side, as ngspice sets
    them, against the models' figures, for coils at and above their least span."""
    spirals = SPIRALS + [Spiral(2, 2, 4, 1), Spiral(14, 8, 150, 2)]
    coils = COILS + [TappedSpiral(2.5, 2, 11.5, 2), TappedSpiral(14, 8, 150, 2)]
    lines, probes = [], {}
    for i, sp in enumerate(spirals):
        lines += [f"X{i} s{i} 0 0 inductor2 {_size(sp)}", f"R{i} s{i} 0 1"]
        probes.update({f"cw{i}": f"@c.x{i}.cw[capacitance]",
                       f"coxa{i}": f"@c.x{i}.coxa[capacitance]",
                       f"coxb{i}": f"@c.x{i}.coxb[capacitance]",
                       f"rsh{i}": f"@r.x{i}.rshb[resistance]"})
    for i, t in enumerate(coils):
        lines += [f"Xt{i} a{i} c{i} b{i} 0 inductor3 {_size(t)}", f"Rta{i} a{i} 0 1",
                  f"Rtb{i} b{i} 0 1", f"Rtc{i} c{i} 0 1"]
        probes.update({f"tcw{i}": f"@c.xt{i}.cw[capacitance]",
                       f"tcoxa{i}": f"@c.xt{i}.coxa[capacitance]",
                       f"tcoxc{i}": f"@c.xt{i}.coxc[capacitance]",
                       f"trsh{i}": f"@r.xt{i}.rsha[resistance]"})
    out = _run(tmp_path, lines, "op", probes, raw=False)
    for i, sp in enumerate(spirals):
        m = ind.model(sp)
        x1, _, x2, _ = sp.marker
        assert m.r_shield_ohm == ind.shield_ohm(x2 - x1)
        for name, want in ((f"cw{i}", m.c_winding_ff * 1e-15), (f"coxa{i}", m.c_ox_ff / 2e15),
                           (f"coxb{i}", m.c_ox_ff / 2e15), (f"rsh{i}", m.r_shield_ohm)):
            assert out[name] == pytest.approx(want, rel=1e-5), (sp, name)
    for i, t in enumerate(coils):
        c = tapped.coil(t)
        for name, want in ((f"tcw{i}", c.c_winding_ff * 1e-15), (f"tcoxa{i}", c.c_ox_ff / 4e15),
                           (f"tcoxc{i}", c.c_ox_ff / 2e15), (f"trsh{i}", c.r_shield_ohm)):
            assert out[name] == pytest.approx(want, rel=1e-5), (t, name)


def test_caps_0_leaves_the_branch_alone(tmp_path):
    """The extracted netlist's instance turns the capacitors off: LA then reads the series
    branch of la at 24 GHz, where with them it reads the model's port."""
    sp = SPIRALS[0]
    lines = ["I0 0 a dc 0 ac 1", f"X0 a 0 0 inductor2 {_size(sp)} caps=0",
             "I1 0 b dc 0 ac 1", f"X1 b 0 0 inductor2 {_size(sp)}"]
    data = _run(tmp_path, lines, "ac lin 1 24e9 24e9", ["v(a)", "v(b)"])
    m = ind.model(sp)
    assert within(data["v(a)"][0], m.z_series(24e9), 1e-4)
    assert within(data["v(b)"][0], m.z_port(24e9), 1e-4)
    assert not within(m.z_series(24e9), m.z_port(24e9))


# ---- the extracted netlist turns the subcircuit's own capacitors off -----------------

ROOT = fit.ROOT


def _wrapper():
    import importlib.util
    import sys
    sys.path.insert(0, str(ROOT / "layout"))
    spec = importlib.util.spec_from_file_location("extract_spiral_caps",
                                                  ROOT / "extract" / "spiral.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_committed_model_switches_both_kinds():
    wrapper = _wrapper()
    models = str(ROOT / "models" / "inductors.spice")
    assert wrapper.switches_caps(models, wrapper.INDUCTOR2)
    assert wrapper.switches_caps(models, wrapper.INDUCTOR3)


@pytest.mark.parametrize("head, body, switched", [
    ("caps=1", "C1 LA LB 1f", True), ("", "L1 LA LB 1n", False), ("", "C1 LA LB 1f", None),
    ("", "c1 LA LB 1f", None)])
def test_a_model_with_capacitors_needs_the_switch(tmp_path, head, body, switched):
    wrapper = _wrapper()
    model = tmp_path / "m.spice"
    model.write_text(f".subckt inductor2 LA LB SUB w=1u l_lead=0 r_lead=0 {head}\n{body}\n"
                     ".ends inductor2\n.subckt other A B\nC9 A B 1f\n.ends\n")
    if switched is None:
        with pytest.raises(SystemExit, match="would count twice"):
            wrapper.switches_caps(str(model), wrapper.INDUCTOR2)
    else:
        assert wrapper.switches_caps(str(model), wrapper.INDUCTOR2) is switched


LA_SIZING = "".join(f"{key} = {value}\n" for key, value in
                    tomllib.loads((ROOT / "sizing" / "inductors.toml").read_text())["la"].items()
                    if key in ("w", "s", "d", "nr_r"))


@pytest.mark.parametrize("sizing, pins", [
    (LA_SIZING + "lead_length = 20.0\n", "LA LB VSS"),
    ('kind = "inductor3"\nw = 6.0\ns = 2.5\nd = 40.0\nnr_r = 2\nlead_length = 20.0\n',
     "LA LC LB VSS")], ids=["inductor2", "inductor3"])
def test_the_wrapped_coil_counts_its_capacitance_once(tmp_path, sizing, pins):
    """The wrapper's netlist around an empty core, in ngspice, against the bare subcircuit with
    the same leads and its own capacitors: equal from 24 to 40 GHz with LA driven and the other
    pins grounded. Counted twice, the port would resonate lower."""
    import sys
    sys.path.insert(0, str(ROOT / "layout"))
    import spiral as layout_spiral
    wrapper = _wrapper()
    path = tmp_path / "spiral_t.toml"
    path.write_text(sizing)
    gds = layout_spiral.build(str(path), str(tmp_path))["spiral_t"]
    core = tmp_path / "core.spice"
    core.write_text(f".subckt spiral_t_core {pins}\n.ends spiral_t_core\n")
    models = ROOT / "models" / "inductors.spice"
    text = wrapper.netlist(str(path), gds, str(core), str(models))
    xl1 = next(ln for ln in text.splitlines() if ln.startswith("XL1"))
    assert xl1.endswith(" caps=0")
    ports = pins.split()
    words = xl1[:-len(" caps=0")].split()
    bare = " ".join(["XB"] + ["0" if w == "VSS" else "b_" + w for w in words[1:len(ports) + 1]]
                    + words[len(ports) + 1:])
    body = ["wrapped against bare", f".include {models}", ".temp 27", ".param rsh_rppd=260",
            text, f"Xw {' '.join('0' if p == 'VSS' else 'w_' + p for p in ports)} spiral_t",
            bare]
    for prefix in ("w_", "b_"):
        body += [f"I{prefix} 0 {prefix}LA dc 0 ac 1"]
        body += [f"V{prefix}{p} {prefix}{p} 0 0" for p in ports if p not in ("LA", "VSS")]
    body += [".control", "set num_threads=1", "ac lin 5 24e9 40e9",
             f"write {tmp_path / 'w.raw'} v(w_la) v(b_la)", "quit", ".endc", ".end"]
    spice.run(spice.write_deck(tmp_path, "w", "\n".join(body)))
    data = spice.read_raw(tmp_path / "w.raw")
    assert data["frequency"][0].real == 24e9 and data["frequency"][-1].real > 35e9
    for got, want in zip(data["v(w_la)"], data["v(b_la)"]):
        assert within(got, want, 1e-4)


def test_the_coil_with_its_tap_grounded_meets_ngspice(tmp_path):
    """LA against LB, and LA alone with LB open, the tap and the substrate grounded (as the
    kit symbol's bench drives it), at 24 GHz: Coil.z_tap_grounded against ngspice."""
    t = COILS[0]
    lines = ["I1 m1 p1 dc 0 ac 1", f"X1 p1 0 m1 0 inductor3 {_size(t)}",
             "I2 0 p2 dc 0 ac 1", f"X2 p2 0 m2 0 inductor3 {_size(t)}", "R2 m2 0 1e12"]
    data = _run(tmp_path, lines, "ac lin 1 24e9 24e9", ["v(p1)", "v(m1)", "v(p2)"])
    z = tapped.coil(t).z_tap_grounded(24e9)
    assert within(data["v(p1)"][0] - data["v(m1)"][0], z[0, 0] + z[1, 1] - 2 * z[0, 1], 1e-4)
    assert within(data["v(p2)"][0], z[0, 0], 1e-4)
