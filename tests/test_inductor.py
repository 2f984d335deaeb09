"""The inductor model against hand calculations and second calculations, its refusals, and the
subcircuit of models/inductors.spice against the Python model in ngspice."""

import math

import pytest

from dibas import kit, spice
from dibas.coils import filament, fit
from dibas.coils import model as ind
from dibas.coils import sizes as inductor_sizes, subckt as inductor_spice
from dibas.coils.spiral import TM2, Segment, Spiral, SpiralError

W24 = 2 * math.pi * 24e9


def test_closed_form_l_against_hand_values():
    # n = 2, w = 8, s = 2, d = 40: d_out = 76, d_avg = 58, rho = 36/116.
    # L = mu0 n^2 d_avg 1.27/2 (ln(2.07/rho) + 0.18 rho + 0.13 rho^2) = 364.0 pH, worked
    # step by step from the expression.
    assert ind.current_sheet_ph(2, 40, 76) == pytest.approx(364.0, abs=0.2)
    # The leads in the marker (11 um, centres 20 um apart, 8 um wide): 2 (3.359 - 0.599) pH
    # from the bar and filament expressions, worked step by step = 5.52 pH.
    assert sum(ind.l_parts_ph(Spiral(8, 2, 40, 2))) == pytest.approx(364.0 + 5.52, abs=0.3)


def test_dc_resistance_against_hand_values():
    # One turn, w 10, s 2, d 40: margin 5, outer 60, centre half span 25; TopMetal2 run
    # 2 x 5 + 8 x 25 - 2 = 208 um. R_dc = 0.011 x 208 / 10 = 0.2288 ohm.
    m = ind.model(Spiral(10, 2, 40, 1))
    assert m.r_dc_ohm == pytest.approx(0.2288, rel=1e-9)
    # Two turns, w 6, s 2.5, d 30: a TopMetal1 underpass of one pitch, 8.5 um, twice; two
    # pads of 3 x 3 cuts (5 um of room: three 0.9 um cuts 1.06 um apart), 2 x 1.1 / 9 ohm
    two = ind.model(Spiral(6, 2.5, 30, 2))
    tm2 = sum(s.length for s in two.spiral.segments() if s.layer == TM2) / 6 * 0.011
    assert two.r_dc_ohm == pytest.approx(tm2 + 0.018 * 17 / 6 + 2 * 1.1 / 9, rel=1e-9)
    # at 1 Hz the branch is its DC resistance
    assert m.r_ohm(f=1.0) == pytest.approx(m.r_dc_ohm, rel=1e-9)


def test_the_branch_follows_temperature_and_metal_as_the_solve_does():
    """Z(f, k) = k Z(f / k) with k = rs_tm2 / 11 mohm/sq x (1 + 3.8e-3 (T - 27 C)): slow_hot's
    k is 14.5/11 x 1.3724 = 1.809."""
    m = ind.model(Spiral(20, 2, 63.81, 1))
    k = 0.0145 / 0.011 * (1 + 3.8e-3 * 98)
    assert ind.metal_factor(125, 0.0145) == pytest.approx(1.809, abs=1e-3)
    assert m.z_series(24e9, 125, 0.0145) == pytest.approx(k * m.z_series(24e9 / k), rel=1e-12)
    # an all-DC branch: Q falls as 1 / 1.3724 at 125 C (DR19)
    dc = ind.Model(m.spiral, fit.Branch(0.5, 0.0, 16 * 0.5 / W24, (0.0, 0.0, 0.0)),
                   0, 0, 0, 0, 0, 0, 0)
    assert dc.q() == pytest.approx(16, rel=1e-9)
    assert dc.q(125) == pytest.approx(16 / 1.3724, abs=0.01)
    # a drawn wide loop falls less than that; at 125 C its Q meets a solve with the metal's
    # resistivity raised 1.3724 times on a grid of its own, within 3 %
    ratio = m.q(125) / m.q()
    assert 1 / 1.3724 < ratio < 1
    hot, = filament.spiral(m.spiral, [24e9], rho_scale=1.3724)
    assert m.q(125) == pytest.approx(W24 * hot.l_ph * 1e-12 / hot.r_ohm, rel=0.03)
    assert m.q(rs_tm2=0.0145) < m.q() < m.q(rs_tm2=0.0075)


def square_spiral(n, w, s, d_in):
    """A plain square spiral of n turns, no leads: centre lines from the outer corner in."""
    p = w + s
    d_out = d_in + 2 * n * w + 2 * (n - 1) * s
    x = y = -(d_out - w) / 2
    side = d_out - w
    pts = [(x, y)]
    for _ in range(n):
        for j, (dx, dy) in enumerate([(0, 1), (1, 0), (0, -1), (-1, 0)]):
            length = side - (p if j == 3 else 0)
            x, y = x + dx * length, y + dy * length
            pts.append((x, y))
        side -= 2 * p
    return [Segment(TM2, *pts[i], *pts[i + 1], w) for i in range(len(pts) - 1)], d_out


def test_greenhouse_against_the_closed_forms_for_many_turns_and_grover_for_one():
    # Where Mohan's expressions hold (four to eight turns) the segment sum agrees within 6 %.
    for n, w, s, d_in in [(5, 10, 2, 100), (4, 5, 1.5, 80), (8, 3, 1.5, 60)]:
        segs, d_out = square_spiral(n, w, s, d_in)
        assert ind.greenhouse_ph(segs) == pytest.approx(ind.current_sheet_ph(n, d_in, d_out),
                                                        rel=0.06)
    # One square loop, side a = 50 um (centre lines), w + t = 13 um: Grover's loop of
    # rectangular section, 2 mu0 a / pi (ln(a/(w+t)) + 0.2235 (w+t)/a + 0.726) = 85.2 pH.
    segs, _ = square_spiral(1, 10, 2, 40)
    segs.append(Segment(TM2, segs[-1].x2, segs[-1].y2, segs[0].x1, segs[0].y1, 10))  # close it
    assert ind.greenhouse_ph(segs) == pytest.approx(85.2, rel=0.03)


def test_self_resonance_against_the_lumped_formula():
    m = ind.model(Spiral(20, 2, 63.81, 1))
    c = (m.c_winding_ff + m.c_ox_ff / 2) * 1e-15
    hand = 1 / (2 * math.pi * math.sqrt(m.l_ph(m.srf_ghz() * 1e9) * 1e-12 * c)) / 1e9
    assert m.srf_ghz() == pytest.approx(hand, rel=0.03)


def test_capacitances_against_the_field_solves_pieces():
    # One turn: every segment alone over the shield; C_w is the leads' facing sides over the
    # margin and a width (5 + 20 um of w 20, gap 2)
    from dibas.coils import field
    sp = Spiral(20, 2, 63.81, 1)
    c_w, c_ox = ind.capacitances_ff(sp)
    length = sum(s.length for s in sp.segments())
    assert c_ox == pytest.approx(length * field.oxide_ff_per_um(20, TM2), rel=1e-9)
    assert c_w == pytest.approx(field.turn_pair(20, 2, TM2).mutual * 25, rel=1e-9)


@pytest.mark.parametrize("args, message", [
    ((20, 2, 90, 2), "w 20 um outside 2 to 14"), ((10, 2, 200.01, 1), "above 200"),
    ((10, 3, 40, 1), "2 um lead gap")])
def test_a_spiral_outside_the_fitted_range_is_refused(args, message):
    with pytest.raises(ind.InductorError, match=message):
        ind.model(Spiral(*args))
    edge = {"w 20": (14, 2, 90, 2), "above 200": (10, 2, 200, 1), "lead gap": (10, 2, 40, 1)}
    for key, inside in edge.items():
        if key in message:
            ind.model(Spiral(*inside))


def test_the_branch_against_the_solve_just_past_3_percent_is_refused(monkeypatch):
    m = ind.model(Spiral(20, 2, 63.81, 1))
    where = (24e9, 125.0, 0.0145)
    for err, refused in ((0.0301, True), (-0.0301, True), (0.0299, False), (-0.0299, False)):
        monkeypatch.setattr(ind, "check_against_solve", lambda m, rs=None, e=err: (e, "R", where))
        if refused:
            with pytest.raises(ind.InductorError, match=r"3\.0 % off the solve at 24 GHz, 125 C"):
                ind.refuse_unless_solve_agrees(m)
        else:
            ind.refuse_unless_solve_agrees(m)


def test_the_choice_takes_the_highest_port_q_that_agrees_in_either_order(monkeypatch):
    class Fake:
        def __init__(self, q):
            self._q = q

        def q_port(self):
            return self._q
    a, b, c = Fake(20.0), Fake(30.0), Fake(40.0)
    agrees = {id(a): True, id(b): True, id(c): False}

    def judge(m, rs_values=None):
        if not agrees[id(m)]:
            raise ind.InductorError("off the solve")
        return (0.01, "L", (24e9, 27.0, 0.011))
    monkeypatch.setattr(ind, "refuse_unless_solve_agrees", judge)
    for order in ([(1, a, None), (2, b, None), (3, c, None)],
                  [(3, c, None), (2, b, None), (1, a, None)]):
        monkeypatch.setattr(inductor_sizes, "candidates", lambda t, order=order: order)
        chosen, _, kept, refused = inductor_sizes.choose(100.0)
        assert chosen is b and kept == 3 and refused == ["off the solve"]
    monkeypatch.setattr(inductor_sizes, "candidates", lambda t: [(1, None, "refused")])
    with pytest.raises(SpiralError, match="no spiral passes"):
        inductor_sizes.choose(100.0)


@pytest.mark.parametrize("args, message", [
    ((10.005, 2, 40, 1), "not a multiple"), ((10, 2, 40, 3), "only 1 and 2 turns"),
    ((1.5, 2, 40, 1), "TM2.a"), ((10, 2, 20, 2), "under 44")])
def test_spirals_that_cannot_be_drawn_are_refused(args, message):
    with pytest.raises(SpiralError, match=message):
        Spiral(*args)


GEOMETRIES = [(20, 2, 63.81, 1, 0.011), (8, 2, 40, 2, 0.011), (4, 7.5, 32.6, 2, 0.0145)]


def test_the_subcircuits_branch_matches_the_model_in_ngspice(tmp_path):
    """models/inductors.spice's series branch (its capacitors off, caps=0): L and R at 22, 24
    and 26 GHz within 0.1 % of the Python model's branch, for three geometries (one and two
    turns, one at the highest sheet resistance), at -40 and 125 C. The port with the
    capacitors is held to the model in tests/test_coil_caps.py."""
    models = tmp_path / "inductors.spice"
    inductor_spice.write(models)
    for temp in (-40, 125):
        body = [f"subcircuit against the model at {temp} C", f".include {models}",
                f".temp {temp}"]
        for i, (w, s, d, n, rs) in enumerate(GEOMETRIES):
            body += [f"I{i} 0 n{i} dc 0 ac 1",
                     f"X{i} n{i} 0 0 inductor2 w={w}u s={s}u d={d}u nr_r={n} rs_tm2={rs} "
                     "caps=0"]
        body += [".control", "set num_threads=1", "ac lin 3 22e9 26e9"]
        for i in range(len(GEOMETRIES)):
            for j, f in enumerate((22e9, 24e9, 26e9)):
                body += [f"let l{i}_{j} = imag(v(n{i})[{j}]) / (2 * pi * {f:g}) * 1e12",
                         f"let r{i}_{j} = real(v(n{i})[{j}])", f"print l{i}_{j} r{i}_{j}"]
        body += ["quit", ".endc", ".end"]
        out = dict(spice.run(spice.write_deck(tmp_path / str(temp + 100), "sub", "\n".join(body))))
        for i, (w, s, d, n, rs) in enumerate(GEOMETRIES):
            m = ind.model(Spiral(w, s, d, n))
            for j, f in enumerate((22e9, 24e9, 26e9)):
                assert out[f"l{i}_{j}"] == pytest.approx(m.l_ph(f, temp, rs), rel=1e-3)
                assert out[f"r{i}_{j}"] == pytest.approx(m.r_ohm(temp, rs, f), rel=1e-3)


def test_the_model_file_says_it_is_generated_and_equals_its_generator():
    text = open("models/inductors.spice").read()
    assert "Generated by `dibas inductors`" in text
    assert text == inductor_spice.subckt() + inductor_spice.subckt3()


def test_the_shields_resistance_against_a_hand_value():
    # la's marker is 114 um square: the frame, 2 um of 0.11 ohm/sq, fed evenly along two
    # lines of 228 um to the tie: 0.11 x 228 / (3 x 2) / 2 = 2.090 ohm; the fingers add
    # 0.11 / 3 x 1.22 / 2 / 4 = 0.0056 ohm.
    assert ind.shield_ohm(114.0) == pytest.approx(2.090 + 0.0056, rel=1e-3)


def test_a_leads_l_against_the_greenhouse_sum():
    """Two 20 um leads of la's width below its marker, opposite currents 22 um apart: at DC the
    solve adds what the Greenhouse sum of the drawn segments adds with the leads (11.6 pH),
    within 2 %; at 24 GHz the pair's current crowds to the facing edges, so lead() gives less L
    and more R than at DC (0.022 ohm: 2 x 20 / 20 squares at 11 mohm/sq)."""
    sp = Spiral(20, 2, 63.81, 1)
    segs = sp.segments()
    first, last = segs[0], segs[-1]
    longer = ([Segment(TM2, first.x1, -20.0, first.x2, first.y2, 20)] + segs[1:-1]
              + [Segment(TM2, last.x1, last.y1, last.x2, -20.0, 20)])
    by_sum = ind.greenhouse_ph(longer) - ind.greenhouse_ph(segs)
    bare, led = (filament.spiral(sp, [0.0], lead=x)[0] for x in (0.0, 20.0))
    assert led.l_ph - bare.l_ph == pytest.approx(by_sum, rel=0.02)
    assert led.r_ohm - bare.r_ohm == pytest.approx(0.022, rel=1e-9)
    at_24 = ind.lead(sp, 20.0)
    assert 0.5 * by_sum < at_24["l_ph"] < led.l_ph - bare.l_ph
    assert at_24["r_ohm"] > 0.022


def test_the_leads_l_and_r_add_in_the_subcircuit(tmp_path):
    """l_lead adds to the branch's L; r_lead adds to its R with the metal's factor (slow_hot's
    res section and 125 C: 1.809). The capacitors are off, so the branch is read alone."""
    models = tmp_path / "inductors.spice"
    inductor_spice.write(models)
    body = ["leads add to the subcircuit", *kit.lib_lines(kit.CORNERS["slow_hot"]),
            f".include {models}",
            "I0 0 a dc 0 ac 1", "X0 a 0 0 inductor2 w=20u s=2u d=63.81u nr_r=1 caps=0",
            "I1 0 b dc 0 ac 1",
            "X1 b 0 0 inductor2 w=20u s=2u d=63.81u nr_r=1 l_lead=11.5p r_lead=0.05 caps=0",
            ".control", "set num_threads=1", "ac lin 1 24e9 24e9",
            "let dl = (imag(v(b)) - imag(v(a))) / (2 * pi * 24e9) * 1e12",
            "let dr = real(v(b)) - real(v(a))", "print dl dr",
            "quit", ".endc", ".end"]
    deck = spice.write_deck(tmp_path, "lead", "\n".join(body))
    out = dict(spice.run(deck))
    assert out["dl"] == pytest.approx(11.5, rel=1e-3)
    assert out["dr"] == pytest.approx(0.05 * ind.metal_factor(125, 0.0145), rel=1e-3)
