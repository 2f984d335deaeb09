"""Device tables over the 27 conditions: npn13G2 (hbt), sg13_lv_nmos (nmos, nmos_switch) and
the passives.

Each device module gives COLUMNS and `characterise(cond, folder, kit)`, which runs ngspice in
`folder` (its own) and returns the table's rows as dicts. run() makes every table of the
conditions asked, one worker a condition, and writes tables/DEVICE/CONDITION.csv and the fT
peak summary.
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
    "nmos_switch": ("nmos", "characterise_switch", "SWITCH_COLUMNS",
                    "sg13_lv_nmos (L 0.13 um, rfmode=1) as a switch at VDS = 0"),
    "passives": ("passives", "characterise", "COLUMNS",
                 "rppd and rsil sheet and end resistance, cap_cmim per area and perimeter"),
}


def _module(name):
    import importlib
    return importlib.import_module(f"dibas.characterise.{name}")


def one_condition(cond, out, work, kit, command, devices=tuple(TABLES)):
    """Every table of one condition, each device in its own run folder under work/."""
    counts = {}
    start = time.monotonic()
    for dev in devices:
        mod_name, fn, cols, what = TABLES[dev]
        mod = _module(mod_name)
        rows = getattr(mod, fn)(cond, Path(work) / cond.name / dev, kit)
        tables.write(Path(out) / dev / f"{cond.name}.csv", getattr(mod, cols), rows,
                     f"{what}, {cond.name} ({cond.process}, {cond.temp} C, {cond.vdd} V)",
                     f"dibas characterise (dibas/characterise/{mod_name}.py)", command)
        counts[dev] = len(rows)
    return cond.name, counts, time.monotonic() - start


def write_peaks(out, command):
    """tables/hbt_ft_peak.csv from every hbt table present, in the conditions' order."""
    present = [c.name for c in kitmod.CONDITIONS if (Path(out) / "hbt" / f"{c.name}.csv").is_file()]
    rows = tables.ft_peaks(tables.load(out, "hbt", present))
    tables.write(Path(out) / tables.PEAK, tables.PEAK_COLUMNS, rows,
                 "npn13G2: the density of the greatest fT and that fT, per condition, Nx and VCE",
                 "dibas characterise (dibas/tables.py, from tables/hbt)", command)
    return len(rows)


def run(conditions, out, work, kit, jobs, command, log=sys.stdout):
    """Runs the conditions over `jobs` workers; prints a line as each condition ends."""
    conds = kitmod.select(conditions)
    kitmod.kit_root(kit)
    start = time.monotonic()
    done = 0
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(one_condition, c, out, work, kit, command) for c in conds]
        for f in futures:
            name, counts, seconds = f.result()
            done += 1
            rows = ", ".join(f"{k} {v}" for k, v in counts.items())
            print(f"dibas characterise: {name} in {seconds:.1f} s ({rows} rows) "
                  f"[{done}/{len(conds)}]", file=log, flush=True)
    peaks = write_peaks(out, command)
    print(f"dibas characterise: {len(conds)} conditions, {peaks} fT peaks, "
          f"{time.monotonic() - start:.1f} s wall on {jobs} workers", file=log, flush=True)
