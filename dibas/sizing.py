"""The sizing file: the one place where a cell's sizes are written.

A sizing file is TOML. Plain keys hold sizes (lengths in um under names ending in _um, counts
as whole numbers), the optional table [bias] holds the benches' ideal bias values, the optional
table [load] their stand-in load (each value above 0), and the table [instances] lists each
sized instance of the cell's schematic as
INSTANCE = {device = "DEVICE", attribute = key, ...}. The device is the kit's symbol name,
which `dibas apply` matches against the schematic, and its limits hold for every key that the
instance takes, so every plain key must be taken by at least one instance.

`dibas apply` writes the sizes into the xschem schematic, `dibas tcl` hands them to the Magic
device script, `dibas params` writes them as .param lines for the benches, and the klayout.db
scripts read them through load_sizes, so every view follows one file.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from dibas.coils import tapped


class SizingError(SystemExit):
    """A sizing file or value that no view may be built from (exits with its message)."""


@dataclass(frozen=True)
class Limit:
    length: bool                 # a length in um (key ends in _um), else a whole count
    low: float
    high: float = math.inf
    low_open: bool = False       # low itself is refused (rppd l > 0)


def _span(ranges):
    return min(r[0] for r in ranges.values()), max(r[1] for r in ranges.values())


# What the kit's devices (and their Magic or KLayout generators) can draw, per attribute, and
# for inductor3 the range where our centre-tapped model is fitted.
# sg13_lv_nmos also needs w / ng >= 0.15 um, and inductor3 the range of its own turn count,
# both checked per instance below.
DEVICES = {
    "npn13G2": {"Nx": Limit(False, 1, 10)},
    "cap_cmim": {"w": Limit(True, 1.0, 100.0), "l": Limit(True, 1.0, 100.0)},
    "rppd": {"w": Limit(True, 0.5), "l": Limit(True, 0.0, low_open=True)},
    "sg13_lv_nmos": {"w": Limit(True, 0.0, low_open=True), "l": Limit(True, 0.13),
                     "ng": Limit(False, 1)},
    "inductor3": {"w": Limit(True, *_span(tapped.W_RANGE)),
                  "s": Limit(True, *_span(tapped.S_RANGE)),
                  "d": Limit(True, 0.0, max(tapped.D_MAX.values()), low_open=True),
                  "nr_r": Limit(False, min(tapped.TURNS), max(tapped.TURNS))},
}
NMOS_FINGER_MIN_UM = 0.15

TABLES = ("instances", "bias", "load")


def _number(key, value):
    # bool is an int in Python; "4u" or NaN would pass a careless float(): refuse them all.
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"sizing: '{key}' = {value!r} is not a number")
    return value


def size_keys(s):
    """The plain size keys, in the file's order."""
    return [k for k in s if k not in TABLES]


def _check_limit(where, key, value, limit):
    unit = " um" if limit.length else ""
    if limit.length != key.endswith("_um"):
        kind = "a length, so its key must end in _um" if limit.length else \
            "a count, so its key must not end in _um"
        raise SizingError(f"sizing: {where} takes {kind}: '{key}'")
    if not limit.length and value != int(value):
        raise SizingError(f"sizing: {where}: '{key}' = {value} must be a whole number")
    if limit.low_open and value <= limit.low:
        raise SizingError(f"sizing: {where}: '{key}' = {value:g}{unit} must be above "
                          f"{limit.low:g}{unit}")
    if limit.low_open and value > limit.high:
        raise SizingError(f"sizing: {where}: '{key}' = {value:g}{unit} above "
                          f"{limit.high:g}{unit}")
    if math.isfinite(limit.high):
        if not limit.low <= value <= limit.high:
            raise SizingError(f"sizing: {where}: '{key}' = {value:g}{unit} outside "
                              f"{limit.low:g}..{limit.high:g}{unit}")
    elif value < limit.low:
        raise SizingError(f"sizing: {where}: '{key}' = {value:g}{unit} below {limit.low:g}{unit}")


def _check_instance(s, name, row):
    if not isinstance(row, dict) or not row:
        raise SizingError(f"sizing: instances.{name} must be {{device = ..., attribute = key}}")
    device = row.get("device")
    if device is None:
        raise SizingError(f"sizing: instances.{name} gives no device (device = one of "
                          f"{', '.join(DEVICES)})")
    if device not in DEVICES:
        raise SizingError(f"sizing: instances.{name}.device = {device!r} is not one of "
                          f"{', '.join(DEVICES)}")
    attrs = {a: k for a, k in row.items() if a != "device"}
    if not attrs:
        raise SizingError(f"sizing: instances.{name} takes no size")
    for attr, key in attrs.items():
        where = f"instances.{name}.{attr}"
        if attr not in DEVICES[device]:
            raise SizingError(f"sizing: {where}: {device} has no sized attribute '{attr}' "
                              f"(it has {', '.join(DEVICES[device])})")
        if not isinstance(key, str):
            raise SizingError(f"sizing: {where} names no size: {key!r}")
        if key in TABLES or key not in s:
            raise SizingError(f"sizing: {where} names no size: missing key '{key}'")
        _check_limit(f"{device} {attr} of {name}", key, _number(key, s[key]),
                     DEVICES[device][attr])
    if device == "sg13_lv_nmos" and ("w" in attrs or "ng" in attrs):
        if not ("w" in attrs and "ng" in attrs):
            raise SizingError(f"sizing: instances.{name} must size both w and ng, or the "
                              "width per finger cannot be checked")
        finger = s[attrs["w"]] / s[attrs["ng"]]
        if finger < NMOS_FINGER_MIN_UM:
            raise SizingError(f"sizing: sg13_lv_nmos {name}: w per finger = {finger:.4g} um "
                              f"below {NMOS_FINGER_MIN_UM} um")
    if device == "inductor3":
        # The kit symbol's own defaults (d 222 um) lie outside the model, so none may stay.
        missing = [a for a in DEVICES["inductor3"] if a not in attrs]
        if missing:
            raise SizingError(f"sizing: instances.{name} must size w, s, d and nr_r "
                              f"(missing {', '.join(missing)})")
        coil = SimpleNamespace(**{a: s[k] for a, k in attrs.items()})
        why = tapped.in_range(coil)
        if why:
            raise SizingError(f"sizing: inductor3 {name}: {why} (the centre-tapped model's "
                              "fitted range)")


def check_instances(s):
    """[instances] must map instance names to a device and {attribute = existing size key}."""
    inst = s.get("instances")
    if not isinstance(inst, dict) or not inst:
        raise SizingError("sizing: missing table [instances] "
                          "(INSTANCE = {device = ..., attribute = key})")
    for name, row in inst.items():
        _check_instance(s, name, row)
    used = {k for row in inst.values() for a, k in row.items() if a != "device"}
    for key in size_keys(s):
        if isinstance(s[key], dict):
            raise SizingError(f"sizing: unknown table [{key}] (only {', '.join(TABLES)})")
        _number(key, s[key])
        if key not in used:
            raise SizingError(f"sizing: stray key '{key}': no instance takes it")


def check_values(s):
    """The optional tables [bias] (the benches' ideal bias) and [load] (their stand-in load):
    numbers, each of a load above 0, and no name twice across sizes, bias and load."""
    # All of them land in one .param namespace (params_text).
    seen = {key: "a size key" for key in size_keys(s)}
    for table in ("bias", "load"):
        values = s.get(table, {})
        if not isinstance(values, dict):
            raise SizingError(f"sizing: [{table}] must be a table of numbers")
        for key, value in values.items():
            _number(f"{table}.{key}", value)
            if table == "load" and value <= 0:
                raise SizingError(f"sizing: load.{key} = {value:g} must be above 0")
            if key in seen:
                raise SizingError(f"sizing: {table}.{key} has the name of {seen[key]}")
            seen[key] = f"{table}.{key}"


def check_sizes(s):
    """Refuse stray or missing keys, non-numbers and sizes that the kit's devices cannot take."""
    check_instances(s)
    check_values(s)
    return s


def load_sizes(path):
    """Read and check a sizing file; a missing or unreadable file stops with its name."""
    try:
        with open(path, "rb") as f:
            return check_sizes(tomllib.load(f))
    except FileNotFoundError:
        raise SizingError(f"sizing: {path} not found")
    except tomllib.TOMLDecodeError as e:
        raise SizingError(f"sizing: {path} is not valid TOML: {e}")


def spice_value(key, value):
    """A size as the schematic writes it: lengths with the micron suffix, counts as integers."""
    if key.endswith("_um"):
        return f"{value:g}u"
    return str(int(value))


def tcl_dict(s):
    """The sizes as a Tcl `dict create` line for the Magic device script."""
    return "dict create " + " ".join(f"{k} {s[k]:g}" for k in size_keys(s))


def params_text(s, cell, command):
    """The sizes and the [bias] and [load] values as ngspice .param lines, each name prefixed
    with the cell, so that the benches of several cells can include them together."""
    lines = [f"* {cell}: sizes, bench bias and stand-in load as parameters for the benches.",
             f"* Generated by `{command}` (dibas/sizing.py); do not edit."]
    values = {k: s[k] for k in size_keys(s)}
    values.update(s.get("bias", {}))
    values.update(s.get("load", {}))
    lines += [f".param {cell}_{k} = {v:g}" for k, v in values.items()]
    return "\n".join(lines) + "\n"


def cell_of(path):
    """The cell that a sizing file sizes: its file name without .toml."""
    return Path(path).stem
