"""The centre-tapped coil: its fitted pair against the solves, the subcircuit inductor3 against
the pair in ngspice, and the pins' order."""

import math

import numpy as np
import pytest

from dibas import spice
from dibas.coils import filament, fit, subckt, tapped
from dibas.coils import model as ind
from dibas.coils.spiral import SpiralError, TappedSpiral

# two-turn coils across the fitted range, none of them in the table
GRID = [TappedSpiral(3, 2.5, 50, 2), TappedSpiral(6, 4, 60, 2), TappedSpiral(9, 3, 70, 2),
        TappedSpiral(5, 7, 70, 2), TappedSpiral(12, 2, 140, 2), TappedSpiral(10, 5.5, 110, 2)]


def worst_against_table(name):
    table = tapped.read(tapped.fit.ROOT / tapped.TABLE)
    worst = (0.0, None)
    for (set_name, w, s, d, n), data in table.items():
        if set_name != name:
            continue
        tsp = TappedSpiral(w, s, d, n)
        if tapped.in_range(tsp):
            continue                  # the table's grid reaches past the fitted range
        p = tapped.pair(tsp)
        for i, f in enumerate(data["f_hz"]):
            if f == 0:
                continue
            om = 2 * math.pi * f
            z = np.array([[data[f"r{ij}_ohm"][i] + 1j * om * data[f"l{ij}_ph"][i] * 1e-12
                           for ij in row] for row in (("11", "12"), ("12", "22"))])
            for got, want in ((p.z_diff(f), tapped.diff_of(z)), (p.z_cm(f), tapped.cm_of(z))):
                for err in (got.real / want.real - 1, got.imag / want.imag - 1):
                    if abs(err) > abs(worst[0]):
                        worst = (err, (tsp, f))
    return worst


@pytest.mark.parametrize("name", ["fit", "held_out"])
def test_the_pair_meets_the_tables_solves_within_3_percent(name):
    """Differential and common-mode R and L of every coil of the set over the band."""
    err, where = worst_against_table(name)
    assert abs(err) < ind.AGREEMENT, where


@pytest.mark.parametrize("tsp", GRID[:3], ids=str)
def test_coils_off_the_table_meet_a_fresh_solve(tsp):
    """22, 24 and 26 GHz at -40, 27 and 125 C with target metal, both modes."""
    err, what, where = tapped.check_against_solve(tsp, rs_values=(ind.RS_TM2,))
    assert abs(err) < ind.AGREEMENT, (what, where)


def test_the_differential_l_is_twice_a_half_and_the_halves_coupling():
    """L_diff = 2 (L + M), with L a half's self-inductance and M the halves' mutual along the
    path, each from the solve's own port matrix at 24 GHz (the tap lead idle)."""
    tsp = TappedSpiral(6, 2.5, 40, 2)
    fil = filament.mesh(filament.tapped_bars(tsp), filament.skin_depth(0.033, 24e9))
    lmat = filament.inductance_matrix(fil)
    (r, l), = filament.port_matrix(fil, lmat, [24e9], [{0: 1}, {1: 1}])
    (rd, ld), = filament.port_matrix(fil, lmat, [24e9], [{0: 1, 1: 1}])
    assert l[0, 0] == pytest.approx(l[1, 1], rel=1e-6)
    assert 0 < l[0, 1] < l[0, 0]
    assert ld[0, 0] == pytest.approx(2 * (l[0, 0] + l[0, 1]), rel=1e-9)
    # and the fitted pair's within 3 % of it
    assert tapped.pair(tsp).z_diff(24e9).imag / (2 * math.pi * 24e9) == pytest.approx(
        ld[0, 0], rel=0.03)


def test_the_subcircuit_meets_the_pair_in_ngspice_and_its_pins_are_la_lc_lb(tmp_path):
    """inductor3's branches (its capacitors off, caps=0) in ngspice against the Python pair at
    22 to 26 GHz and -40 and 125 C, within 0.1 %: LA against LB with the tap open reads Z_diff;
    LA and LB together against LC reads Z_cm; LA against the tap with LB open reads Z11, about
    a third of Z_diff, which a subcircuit declared LA LB LC would read as the whole coil. The
    ports with the capacitors are held to the model in tests/test_coil_caps.py."""
    models = tmp_path / "inductors.spice"
    subckt.write(models)
    coils = [TappedSpiral(6, 2.5, 40, 2), TappedSpiral(10, 3, 80, 2)]
    for temp in (-40, 125):
        body = [f"inductor3 at {temp} C", f".include {models}", f".temp {temp}"]
        for i, t in enumerate(coils):
            size = f"w={t.w}u s={t.s}u d={t.d}u nr_r={t.nr_r} rs_tm2=0.011 caps=0"
            body += [f"Id{i} 0 d{i} dc 0 ac 1", f"Xd{i} d{i} open_d{i} 0 0 inductor3 {size}",
                     f"Rd{i} open_d{i} 0 1e12",
                     f"Ic{i} 0 c{i} dc 0 ac 1", f"Xc{i} c{i} 0 c{i} 0 inductor3 {size}",
                     f"Ia{i} 0 a{i} dc 0 ac 1", f"Xa{i} a{i} 0 open_a{i} 0 inductor3 {size}",
                     f"Ra{i} open_a{i} 0 1e12"]
        body += [".control", "set num_threads=1", "ac lin 3 22e9 26e9"]
        for i in range(len(coils)):
            for j in range(3):
                for node in ("d", "c", "a"):
                    body += [f"let {node}{i}r{j} = real(v({node}{i})[{j}])",
                             f"let {node}{i}x{j} = imag(v({node}{i})[{j}])",
                             f"print {node}{i}r{j} {node}{i}x{j}"]
        body += ["quit", ".endc", ".end"]
        out = dict(spice.run(spice.write_deck(tmp_path / str(temp + 100), "t", "\n".join(body))))
        k = ind.metal_factor(temp, 0.011)
        for i, t in enumerate(coils):
            p = tapped.pair(t)
            for j, f in enumerate((22e9, 24e9, 26e9)):
                for node, z in (("d", p.z_diff(f, k)), ("c", p.z_cm(f, k)),
                                ("a", p.z_matrix(f, k)[0, 0])):
                    assert out[f"{node}{i}r{j}"] == pytest.approx(z.real, rel=1e-3)
                    assert out[f"{node}{i}x{j}"] == pytest.approx(z.imag, rel=1e-3)
                ratio = out[f"a{i}x{j}"] / out[f"d{i}x{j}"]
                assert 0.2 < ratio < 0.45


def test_the_coupling_stays_under_one_and_the_elements_positive():
    """Over the grid and the table's coils: K = M / L0 in (0, 1), L0 > 0."""
    table = tapped.read(tapped.fit.ROOT / tapped.TABLE)
    coils = GRID + [TappedSpiral(*key[1:4], key[4]) for key in table]
    for t in (c for c in coils if not tapped.in_range(c)):
        p = tapped.pair(t)
        m = tapped.L_TAP - p.common.l_inf_h
        l0 = p.arm_a.l_inf_h - m
        assert l0 > 0 and 0 < m / l0 < 1, t


@pytest.mark.parametrize("args, message", [
    ((6, 2.5, 40, 4), "fitted for 2 turns"), ((16, 2.5, 100, 2), "outside 2.5 to 14"),
    ((2.49, 2.5, 40, 2), "outside 2.5 to 14"), ((6, 2.5, 150.01, 2), "above 150")])
def test_a_coil_outside_the_fitted_range_is_refused(args, message):
    with pytest.raises(SpiralError, match=message):
        tapped.pair(TappedSpiral(*args))


def test_the_committed_coefficients_are_a_fresh_fit():
    table = tapped.read(tapped.fit.ROOT / tapped.TABLE)
    fresh = {n: tapped.fit_tapped(table, n) for n in tapped.TURNS}
    committed = tapped.coefficients()
    for key in list(table)[::9]:
        t = TappedSpiral(*key[1:4], key[4])
        if tapped.in_range(t):
            continue
        phi = tapped.features(t)
        nf = len(phi)
        for i in range(len(tapped.ELEMENTS)):
            a = phi @ fresh[t.nr_r][i * nf:(i + 1) * nf]
            b = phi @ committed[t.nr_r][i * nf:(i + 1) * nf]
            assert a == pytest.approx(b, rel=1e-7, abs=1e-9)


def test_a_garbled_tapped_coefficient_file_fails(tmp_path):
    from dibas import tables
    rows = tables.read(tapped.COEFFICIENTS)
    path = tmp_path / "fit_tapped.csv"
    tables.write(path, ["nr_r", "element", "term", "coefficient"], rows[:-1], "short", "t", "t")
    with pytest.raises(fit.FitError, match="terms are not the model's"):
        tapped.coefficients(str(path))
