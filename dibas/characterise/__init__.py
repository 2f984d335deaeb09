"""Device tables over the 27 conditions: npn13G2 (hbt), sg13_lv_nmos (nmos, nmos_switch),
sg13_lv_pmos (pmos) and the passives.

Each device module gives COLUMNS and `characterise(cond, folder, kit)`, which runs ngspice in
`folder` (its own) and returns the table's rows as dicts. run() makes the tables asked of the
conditions asked, one worker a condition, and writes tables/DEVICE/CONDITION.csv, and the fT
peak summary where the hbt tables are among them.
"""

import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from dibas import kit as kitmod
from dibas import tables

# device table -> (module, function, columns name, what the table holds)
TABLES = {
    "hbt": ("hbt", "characterise", "COLUMNS",
            "npn13G2 at Nx = 1 and 4 by collector current density and VCE"),
    "nmos": ("nmos", "characterise", "COLUMNS",
             "sg13_lv_nmos (L 0.13 um, rfmode=1) by VGS at five VDS"),
    "pmos": ("nmos", "characterise_pmos", "COLUMNS",
             "sg13_lv_pmos (L 0.13 um, rfmode=1) by VSG at five VSD, with VSG, VSD and the "
             "drain's current as magnitudes (vgs_v, vds_v, id_ua_um)"),
    "nmos_switch": ("nmos", "characterise_switch", "SWITCH_COLUMNS",
                    "sg13_lv_nmos (L 0.13 um, rfmode=1) as a switch at VDS = 0"),
    "passives": ("passives", "characterise", "COLUMNS",
                 "rppd and rsil sheet and end resistance, cap_cmim per area and perimeter"),
}


def _module(name):
    import importlib
    return importlib.import_module(f"dibas.characterise.{name}")


def one_condition(cond, out, work, kit, command, devices=tuple(TABLES)):
    """Every table of one condition, each device in its own run folder under work/; returns
    the condition's name, {device: (rows, seconds)} and the condition's seconds."""
    counts = {}
    start = time.monotonic()
    for dev in devices:
        begun = time.monotonic()
        mod_name, fn, cols, what = TABLES[dev]
        mod = _module(mod_name)
        rows = getattr(mod, fn)(cond, Path(work) / cond.name / dev, kit)
        tables.write(Path(out) / dev / f"{cond.name}.csv", getattr(mod, cols), rows,
                     f"{what}, {cond.name} ({cond.process}, {cond.temp} C, {cond.vdd} V)",
                     f"dibas characterise (dibas/characterise/{mod_name}.py)", command)
        counts[dev] = (len(rows), time.monotonic() - begun)
    return cond.name, counts, time.monotonic() - start


def write_peaks(out, command):
    """tables/hbt_ft_peak.csv from every hbt table present, in the conditions' order."""
    present = [c.name for c in kitmod.CONDITIONS if (Path(out) / "hbt" / f"{c.name}.csv").is_file()]
    rows = tables.ft_peaks(tables.load(out, "hbt", present))
    tables.write(Path(out) / tables.PEAK, tables.PEAK_COLUMNS, rows,
                 "npn13G2: the density of the greatest fT and that fT, per condition, Nx and VCE",
                 "dibas characterise (dibas/tables.py, from tables/hbt)", command)
    return len(rows)


def select(devices):
    """The tables named by `devices` ('all' or names of TABLES), in TABLES' order. Unknown
    names fail."""
    words = list(devices or ["all"])
    unknown = [d for d in words if d != "all" and d not in TABLES]
    if unknown or not words:
        raise kitmod.KitError(f"dibas: no device table named {', '.join(map(repr, unknown))}; "
                              f"use all or some of {', '.join(TABLES)}")
    return tuple(d for d in TABLES if "all" in words or d in words)


def run(conditions, out, work, kit, jobs, command, log=sys.stdout, devices=("all",)):
    """Runs the conditions over `jobs` workers; prints a line as each condition ends."""
    conds = kitmod.select(conditions)
    chosen = select(devices)
    kitmod.kit_root(kit)
    start = time.monotonic()
    done = 0
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(one_condition, c, out, work, kit, command, chosen)
                   for c in conds]
        for f in futures:
            name, counts, seconds = f.result()
            done += 1
            rows = ", ".join(f"{k} {n} rows {s:.1f} s" for k, (n, s) in counts.items())
            print(f"dibas characterise: {name} in {seconds:.1f} s ({rows}) "
                  f"[{done}/{len(conds)}]", file=log, flush=True)
    peaks = f", {write_peaks(out, command)} fT peaks" if "hbt" in chosen else ""
    print(f"dibas characterise: {len(conds)} conditions{peaks}, "
          f"{time.monotonic() - start:.1f} s wall on {jobs} workers", file=log, flush=True)
