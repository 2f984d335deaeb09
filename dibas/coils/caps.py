"""The coils' own capacitances in closed form, so that ngspice and the Python models see the same
coil. For each kind of coil (one- and two-turn spirals, two-turn centre-tapped coils) ln C_w and
ln C_ox are polynomials of degree 5 in ln w, ln d_avg and, for two turns, ln s, fitted to the
2-D field solve (model.capacitances_ff, tapped.capacitances_ff) over the fitted range of the
coil's series branch. The models (model.model, tapped.coil) and the subcircuits of
models/inductors.spice both take the fit; the field solve stays the reference that the fit is
held to, within TOLERANCE on geometries it never saw. The coefficients are in
tables/coils/fit_caps.csv (`dibas coil-fit --caps`).
"""

import functools
import itertools
import math
from pathlib import Path

import numpy as np

from dibas import tables
from dibas.coils import fit, solves
from dibas.coils.spiral import STEP, Spiral, SpiralError, TappedSpiral

COEFFICIENTS = fit.ROOT / "tables/coils/fit_caps.csv"
COMMAND = "dibas coil-fit --caps"
KINDS = (("inductor2", 1), ("inductor2", 2), ("inductor3", 2))
ELEMENTS = ("c_winding", "c_ox")
DEGREE = 5
TOLERANCE = 0.001            # the fit against the field solve, on held-out geometries
GRID_POINTS = {"w": 9, "s": 6, "d": 8}
HELD_OUT_SEED, HELD_OUT_COUNT = 43, 150


def kind_of(sp):
    return ("inductor3" if isinstance(sp, TappedSpiral) else "inductor2", sp.nr_r)


def feature_names(nr_r):
    names = ["one"]
    for k in range(1, DEGREE + 1):
        for combo in itertools.combinations_with_replacement("ab" if nr_r == 1 else "abc", k):
            names.append("*".join(combo))
    return names


def features(sp):
    """a = ln w, b = ln d_avg, c = ln s, in um, as the series branch's fit takes them."""
    values = {"a": math.log(sp.w), "b": math.log((sp.d + sp.outer) / 2), "c": math.log(sp.s)}
    return np.array([1.0 if name == "one" else math.prod(values[v] for v in name.split("*"))
                     for name in feature_names(sp.nr_r)])


def reference(sp):
    """(C_w, C_ox) in fF from the field solve of the drawn sections."""
    from dibas.coils import model, tapped
    if isinstance(sp, TappedSpiral):
        return tapped.capacitances_ff(sp)
    return model.capacitances_ff(sp)


# ---- geometries ----------------------------------------------------------------------

def _ranges(kind):
    from dibas.coils import tapped
    name, n = kind
    if name == "inductor3":
        return TappedSpiral, tapped.W_RANGE[n], tapped.S_RANGE[n], tapped.D_MAX[n], tapped.in_range
    s_range = (2.0, 2.0) if n == 1 else solves.S_RANGE
    return Spiral, solves.W_RANGE[n], s_range, solves.D_MAX[n], solves.in_range


def _drawn(cls, w, s, d, n):
    """The coil on the drawing step, its d raised to the least that can be drawn. The least
    step is tried and, where rounding leaves it a hair under d_min, the next one."""
    k = max(round(d / STEP), math.ceil(cls(w, s, 1000.0, n).d_min / STEP - 1e-6))
    try:
        return cls(w, s, round(k * STEP, 6), n)
    except SpiralError:
        return cls(w, s, round((k + 1) * STEP, 6), n)


def grid(kind):
    """A log grid over w, s and d, from the least drawable d up."""
    cls, (w_lo, w_hi), (s_lo, s_hi), d_max, _ = _ranges(kind)
    n = kind[1]
    spaces = [s_lo] if s_lo == s_hi else np.geomspace(s_lo, s_hi, GRID_POINTS["s"])
    out = []
    for w in np.geomspace(w_lo, w_hi, GRID_POINTS["w"]):
        for s in spaces:
            w_, s_ = round(float(w), 2), round(float(s), 2)
            d_min = _drawn(cls, w_, s_, 0.0, n).d
            if d_min > d_max:
                continue
            for d in np.geomspace(d_min, d_max, GRID_POINTS["d"]):
                out.append(_drawn(cls, w_, s_, float(d), n))
    return out


def _draw(kind, seed, count):
    cls, (w_lo, w_hi), (s_lo, s_hi), d_max, _ = _ranges(kind)
    n = kind[1]
    rng = np.random.default_rng(seed)
    out = []
    while len(out) < count:
        w = round(float(rng.uniform(w_lo, w_hi)), 2)
        s = round(float(rng.uniform(s_lo, s_hi)), 2)
        d_min = _drawn(cls, w, s, 0.0, n).d
        if d_min > d_max:
            continue
        out.append(_drawn(cls, w, s, math.exp(rng.uniform(math.log(d_min), math.log(d_max))), n))
    return out


def geometries(kind, which):
    """The coils of one kind that the fit takes ("fit": the solve table's fit set and the log
    grid) or never sees ("held_out": the table's held-out set and a seeded draw), all inside the
    branch's fitted range."""
    from dibas.coils import tapped
    cls, *_, outside = _ranges(kind)
    listed = tapped.spirals() if cls is TappedSpiral else solves.spirals()
    own = [sp for name, sp in listed if name == which and sp.nr_r == kind[1]]
    if which == "fit":
        own += grid(kind)
    else:
        index = KINDS.index(kind)
        own += _draw(kind, HELD_OUT_SEED + index, HELD_OUT_COUNT)
    return [sp for sp in dict.fromkeys(own) if not outside(sp)]


# ---- the fit -------------------------------------------------------------------------

def fit_kind(kind):
    """{element: coefficients} of one kind, least squares on ln C."""
    coils = geometries(kind, "fit")
    if not coils:
        raise fit.FitError(f"dibas: no {kind[0]} coil of {kind[1]} turn(s) to fit")
    phi = np.array([features(sp) for sp in coils])
    values = np.array([reference(sp) for sp in coils])
    out = {}
    for i, element in enumerate(ELEMENTS):
        out[element], *_ = np.linalg.lstsq(phi, np.log(values[:, i]), rcond=None)
    return out


def evaluate(theta, sp):
    """(C_w, C_ox) in fF of the coefficients {kind: {element: array}} for one coil."""
    kind = kind_of(sp)
    if kind not in theta:
        raise fit.FitError(f"dibas: no capacitance fit for {kind[0]} with {kind[1]} turn(s)")
    phi = features(sp)
    mine = theta[kind]
    return tuple(float(math.exp(phi @ mine[element])) for element in ELEMENTS)


def worst(theta, coils):
    """(relative error, element, coil) of the largest difference from the field solve."""
    found = None
    for sp in coils:
        for element, got, want in zip(ELEMENTS, evaluate(theta, sp), reference(sp)):
            err = got / want - 1
            if found is None or abs(err) > abs(found[0]):
                found = (err, element, sp)
    return found


def refuse_beyond(found, tolerance=TOLERANCE):
    err, element, sp = found
    if not abs(err) <= tolerance:
        raise fit.FitError(f"dibas: the fitted {element} of {sp} is {100 * err:+.3f} % off the "
                           f"field solve, more than {100 * tolerance:g} %")
    return found


def write(out=COEFFICIENTS, command=COMMAND):
    """Fits every kind, holds each to its held-out coils and writes the coefficients at full
    precision, with the worst errors in the header."""
    theta, notes, rows = {}, [], []
    for kind in KINDS:
        theta[kind] = fit_kind(kind)
    for kind in KINDS:
        name, n = kind
        for which in ("fit", "held_out"):
            err, element, _ = refuse_beyond(worst(theta, geometries(kind, which)))
            notes.append(f"{name} {n} turn(s) {which.replace('_', '-')} {element} "
                         f"{100 * err:+.3f} %")
        for element in ELEMENTS:
            for term, value in zip(feature_names(n), theta[kind][element]):
                rows.append({"kind": name, "nr_r": n, "element": element, "term": term,
                             "coefficient": repr(float(value))})
    tables.write(out, ["kind", "nr_r", "element", "term", "coefficient"], rows,
                 f"coils' own capacitances (fF), ln C fitted to the 2-D field solve; worst: "
                 f"{', '.join(notes)}", "dibas coil-fit --caps (dibas/coils/caps.py)", command)
    return out


@functools.lru_cache(maxsize=None)
def coefficients(path=str(COEFFICIENTS)):
    """{kind: {element: coefficients}} of the committed file; a missing file, a term that is
    not the model's, a row too many or a coefficient that is no number fails."""
    if not Path(path).is_file():
        raise fit.FitError(f"dibas: no capacitance table {path}; run {COMMAND}")
    try:
        rows = tables.read(path)
    except tables.TableError as error:
        raise fit.FitError(f"{error}; run {COMMAND}") from None
    out, used = {}, 0
    for kind in KINDS:
        name, n = kind
        mine = [r for r in rows if r.get("kind") == name and r.get("nr_r") == n]
        want = [(e, t) for e in ELEMENTS for t in feature_names(n)]
        if [(r.get("element"), r.get("term")) for r in mine] != want:
            raise fit.FitError(f"dibas: {path}: the terms of {name} with {n} turn(s) are not the "
                               f"model's ({len(mine)} rows, {len(want)} wanted); run {COMMAND}")
        values = [r["coefficient"] for r in mine]
        if not all(isinstance(v, float) and math.isfinite(v) for v in values):
            raise fit.FitError(f"dibas: {path}: a coefficient of {name} with {n} turn(s) is not "
                               "a number")
        count = len(feature_names(n))
        out[kind] = {e: np.array(values[i * count:(i + 1) * count])
                     for i, e in enumerate(ELEMENTS)}
        used += len(mine)
    if used != len(rows):
        raise fit.FitError(f"dibas: {path}: {len(rows) - used} rows of no kind the model knows; "
                           f"run {COMMAND}")
    return out


def capacitances(sp, path=str(COEFFICIENTS)):
    """(C_w, C_ox) in fF of a coil, from the fit."""
    return evaluate(coefficients(path), sp)
