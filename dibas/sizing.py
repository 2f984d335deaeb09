"""The sizing file: the one place where a cell's sizes are written.

A sizing file is TOML: plain keys hold sizes (lengths in um, counts as whole numbers) and the
table [instances] says which schematic instance takes which size, as
INSTANCE = {attribute = key}. `dibas apply` writes the sizes into the xschem schematic, the
Magic device script reads them as a Tcl dict (`dibas tcl`) and the klayout.db scripts read
them through load_sizes, so every view follows one file.
"""

import math
import tomllib
from pathlib import Path

# Sizes that the input stage's devices need; each is checked against what the kit's device
# (and its Magic or KLayout generator) can draw.
KEYS = ("nx_p", "nx_n", "cap_w_um", "cap_l_um", "res_w_um", "res_l_um",
        "nmos_w_um", "nmos_l_um", "nmos_ng")
WHOLE = ("nx_p", "nx_n", "nmos_ng")


class SizingError(SystemExit):
    """A sizing file or value that no view may be built from (exits with its message)."""


def _number(key, value):
    # bool is an int in Python; "4u" or NaN would pass a careless float(): refuse them all.
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"sizing: '{key}' = {value!r} is not a number")
    return value


def check_sizes(s):
    """Refuse missing keys, non-numbers and sizes that the kit's devices cannot take."""
    for k in KEYS:
        if k not in s:
            raise SizingError(f"sizing: missing key '{k}'")
        _number(k, s[k])
    for k in WHOLE:
        if s[k] != int(s[k]):
            raise SizingError(f"sizing: '{k}' = {s[k]} must be a whole number")
    for k in ("nx_p", "nx_n"):
        if not 1 <= s[k] <= 10:
            raise SizingError(f"sizing: npn13G2 Nx {k} = {s[k]} outside 1..10")
    for k in ("cap_w_um", "cap_l_um"):
        if not 1.0 <= s[k] <= 100.0:
            raise SizingError(f"sizing: cap_cmim side {k} = {s[k]} um outside 1..100 um")
    if s["res_w_um"] < 0.5:
        raise SizingError(f"sizing: rppd w = {s['res_w_um']} um below 0.5 um")
    if s["res_l_um"] <= 0:
        raise SizingError(f"sizing: rppd l = {s['res_l_um']} um must be positive")
    if s["nmos_l_um"] < 0.13:
        raise SizingError(f"sizing: nmos l = {s['nmos_l_um']} um below 0.13 um")
    if s["nmos_ng"] < 1:
        raise SizingError(f"sizing: nmos ng = {s['nmos_ng']} must be at least 1")
    if s["nmos_w_um"] / s["nmos_ng"] < 0.15:
        raise SizingError(
            f"sizing: nmos w per finger = {s['nmos_w_um'] / s['nmos_ng']:.3f} um below 0.15 um")
    check_instances(s)
    return s


def check_instances(s):
    """[instances] must map instance names to {attribute = an existing size key}."""
    inst = s.get("instances")
    if not isinstance(inst, dict) or not inst:
        raise SizingError("sizing: missing table [instances] (instance = {attribute = key})")
    for name, attrs in inst.items():
        if not isinstance(attrs, dict) or not attrs:
            raise SizingError(f"sizing: instances.{name} must be {{attribute = key}}")
        for attr, key in attrs.items():
            if not isinstance(key, str) or key not in KEYS:
                raise SizingError(f"sizing: instances.{name}.{attr} names no size: {key!r}")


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
    return "dict create " + " ".join(f"{k} {s[k]:g}" for k in KEYS)


def cell_of(path):
    """The cell that a sizing file sizes: its file name without .toml."""
    return Path(path).stem
