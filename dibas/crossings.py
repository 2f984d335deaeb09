"""A cell's shortest benches at the crossings: process, temperature and supply combinations
that the specification's ranges allow but its five corners do not hold.

Each run writes a deck as signoff does (the kit's corner sections, .temp, vdd, the [spice]
includes of the sign-off configuration, the cell's netlist and the bench) into its own folder,
runs it in ngspice with one thread and reads every `name = value` line. Each figure is then
judged against the configuration's rows that name it, and the results are written as a
generated markdown page.
"""

import datetime
import os
import re
import shutil
import subprocess
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dibas import kit as kitmod
from dibas import spice

# What each bench must print; a row's figure is required as well.
FIGURES = {
    "input_op": ("vce_min_v", "vbc_max_v", "vds_margin_min_v", "ic_p_ma", "ic_n_ma",
                 "id_casc_ma", "vgs_min_v"),
    "input_sp": ("s11_max_db", "s11_24_db", "gain_db"),
}


class CrossingError(SystemExit):
    """A configuration, bench or run that gives no result (exits with its message)."""


@dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    mos: str      # tt, ss, ff
    hbt: str      # typ, wcs, bcs (and so for res and cap)
    res: str
    cap: str
    temp: int
    vdd: float

    def sections(self):
        """The kit's corner section for each device kind; the diodes follow the MOS."""
        return {"mos": f"mos_{self.mos}", "hbt": f"hbt_{self.hbt}", "res": f"res_{self.res}",
                "cap": f"cap_{self.cap}", "dio": f"dio_{self.mos}"}

    def lib_lines(self, kit=kitmod.KIT):
        models = kitmod.models_dir(kit)
        lines = [f"* crossing {self.name}: " + ", ".join(self.sections().values())
                 + f", {self.temp} C, {self.vdd} V"]
        for kind, section in self.sections().items():
            for name in kitmod.CORNER_FILES[kind]:
                lines.append(f".lib {models / name} {section}")
        return lines + [f".temp {self.temp}", f".param vdd={self.vdd}"]

    def rs_tm2(self):
        """TopMetal2 sheet resistance (ohm/sq) that the coils read from the resistor section."""
        return kitmod.RS_TM2[self.sections()["res"]]


CROSSINGS = [
    Crossing("slow_cold_1v08", "slow and cold at the low supply (the slow_cold corner)",
             "ss", "wcs", "wcs", "wcs", -40, 1.08),
    Crossing("slow_cold_1v32", "slow and cold at the high supply",
             "ss", "wcs", "wcs", "wcs", -40, 1.32),
    Crossing("fast_hot_1v08", "fast and hot at the low supply",
             "ff", "bcs", "bcs", "bcs", 125, 1.08),
    Crossing("passives_slow_m40", "slow passives, fast transistors, cold",
             "ff", "bcs", "wcs", "wcs", -40, 1.08),
    Crossing("passives_slow_125", "slow passives, fast transistors, hot",
             "ff", "bcs", "wcs", "wcs", 125, 1.08),
    Crossing("passives_fast_m40", "fast passives, slow transistors, cold",
             "ss", "wcs", "bcs", "bcs", -40, 1.08),
    Crossing("passives_fast_125", "fast passives, slow transistors, hot",
             "ss", "wcs", "bcs", "bcs", 125, 1.08),
]
BY_NAME = {c.name: c for c in CROSSINGS}


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str

    def holds(self, value):
        if self.low is not None and value < self.low:
            return False
        return self.high is None or value <= self.high

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"min {self.low:g}")
        if self.high is not None:
            parts.append(f"max {self.high:g}")
        return " ".join(parts) + self.suffix()

    def suffix(self):
        return f" {self.unit}" if self.unit else ""


@dataclass
class Bench:
    name: str
    deck: Path
    netlist: Path
    rows: list


@dataclass
class Setup:
    root: Path
    config: Path
    cell: str
    includes: list
    options: str
    benches: list


def _expand(text, names):
    """$PDK_ROOT and the configuration's [vars] in a path; an unknown name fails."""
    def one(m):
        key = m.group(1)
        if key in names:
            return str(names[key])
        if key == "PDK_ROOT" and os.environ.get("PDK_ROOT"):
            return os.environ["PDK_ROOT"]
        raise CrossingError(f"dibas crossings: ${key} in {text!r} is neither a [vars] entry "
                            "nor a set PDK_ROOT")
    return re.sub(r"\$(\w+)", one, text)


def _toml(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise CrossingError(f"dibas crossings: no configuration {path}") from None
    except tomllib.TOMLDecodeError as e:
        raise CrossingError(f"dibas crossings: {path} is not TOML: {e}") from None


def rows_of(config, root):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = _toml(root / config)
    includes = data.get("include", [])
    rows = list(data.get("spec", []))
    for name in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(name, root)
    return rows


def read_rows(specs, bench):
    """The rows whose figure is one of `bench`'s, with their limits."""
    out = []
    for spec in specs:
        figure = spec.get("figure", "")
        if figure.split(".", 1)[0] != bench:
            continue
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"dibas crossings: row {spec.get('name')} ({figure}) has "
                                "neither min nor max")
        out.append(Row(spec["name"], bench, figure.split(".", 1)[1], spec.get("min"),
                       spec.get("max"), spec.get("unit", "")))
    return out


def load_setup(config, bench_names, cell, root="."):
    """The includes, netlist, decks and rows that the runs need, from the configuration."""
    root = Path(root).resolve()
    data = _toml(root / config)
    names = data.get("vars", {})
    spice_table = data.get("spice", {})
    unknown = set(spice_table) - {"include", "options"}
    if unknown:
        raise CrossingError(f"dibas crossings: [spice] {', '.join(sorted(unknown))} in {config} "
                            "is not carried into the crossings' decks")
    includes = [root / _expand(p, names) for p in spice_table.get("include", [])]
    cells = {c["name"]: c for c in data.get("cell", [])}
    if cell not in cells:
        raise CrossingError(f"dibas crossings: {config} has no [[cell]] {cell}")
    netlist = root / _expand(cells[cell]["schematic"], names)
    decks = {b["name"]: b for b in data.get("bench", [])}
    specs = rows_of(config, root)

    benches = []
    for name in bench_names:
        if name not in decks:
            raise CrossingError(f"dibas crossings: {config} has no [[bench]] {name}")
        entry = decks[name]
        if "deck" not in entry:
            raise CrossingError(f"dibas crossings: bench {name} is a command, not a deck")
        if entry.get("cell") != cell:
            raise CrossingError(f"dibas crossings: bench {name} is for cell "
                                f"{entry.get('cell')}, not {cell}")
        benches.append(Bench(name, root / _expand(entry["deck"], names), netlist,
                             read_rows(specs, name)))

    for path in includes + [netlist] + [b.deck for b in benches]:
        if not path.is_file():
            raise CrossingError(f"dibas crossings: {path.relative_to(root)} is missing")
    return Setup(root, Path(config), cell, includes, spice_table.get("options", ""), benches)


# Lines of a bench that signoff replaces with its own: models, includes, temperature, end.
DROPPED = re.compile(r"^\s*\.(lib|include|inc|temp|end)\b(?!\w)", re.IGNORECASE)


def bench_body(text):
    """A bench deck without its title line and the lines that the crossing supplies."""
    lines = text.splitlines()[1:]
    return [ln for ln in lines if not DROPPED.match(ln)]


def deck_text(crossing, bench, setup_, kit=kitmod.KIT):
    # No iteration options of our own: ngspice's default counts, as under signoff. The
    # runner's tighter gmin and source steps lose the operating point at slow_cold.
    lines = [f"{bench.name} at crossing {crossing.name}", f".options seed={spice.SEED}"]
    lines += crossing.lib_lines(kit)
    if setup_.options:
        lines.append(f".options {setup_.options}")
    lines += [f".include {p}" for p in setup_.includes]
    lines.append(f".include {bench.netlist}")
    lines += bench_body(bench.deck.read_text())
    # signoff sets vdd after the bench too, so a bench's own value never wins
    lines += [f".param vdd={crossing.vdd}", ".end"]
    return "\n".join(lines) + "\n"


def required(bench):
    need = list(FIGURES.get(bench.name, ()))
    return need + [r.figure for r in bench.rows if r.figure not in need]


def figures_of(pairs, bench, where):
    """The printed pairs as a dict; a name printed twice or a missing figure fails."""
    out = {}
    for name, value in pairs:
        if name in out:
            raise spice.SpiceError(f"{where}: {name} is printed twice")
        out[name] = value
    missing = [n for n in required(bench) if n not in out]
    if missing:
        raise spice.SpiceError(f"{where}: the bench does not print {', '.join(missing)}")
    return out


# ngspice lines that carry no result and that the project's runner does not list.
# The resistor model's vmax warning comes from iterates far off the operating point at 125 C:
# the same deck started by .nodeset near its solution prints none and the same figures, and
# a lone rppd at 125 C prints none even at 1e8 V to its body.
KNOWN = [re.compile(p) for p in (
    r"^Note: Simulation executed from \.control section\s*$",
    r"^Note: Dynamic gmin stepping completed$",
    r"^OSDI\(debug\) \S+: WARNING: V\(i[12],c\) voltage is greater than specified by vmax$",
)]

# signoff's own settings for every run, after the OSDI models. strict_errorhandling stops
# ngspice at a failed operating point instead of printing figures from it.
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        "set strict_errorhandling"]


# What ngspice writes to its error stream and may be passed over. The gmin-stepping notes are
# its homotopy's progress. The three lines about the temperature limiting function come from the
# kit's npn13G2 self-heating node during gmin stepping at 125 C (wcs passives, ff and bcs
# transistors): the run then converges, and its figures sit between those of its neighbouring
# crossings; every figure must still be printed and be a number.
KNOWN_ERR = [re.compile(p) for p in (
    r"^Note: Starting dynamic gmin stepping$",
    r"^Note: Dynamic gmin stepping completed$",
    r"^The temperature limiting function received NaN\.$",
    r"^\s*This message will be shown only once\.$",
    r"^Please check your power dissipation and improve your heat sink Rth!$",
)]


def check_errors(text, deck):
    """Every non-empty line of ngspice's error stream must be one of KNOWN_ERR."""
    for n, line in enumerate(text.splitlines(), 1):
        if line.strip() and not any(p.match(line.rstrip()) for p in KNOWN_ERR):
            raise spice.SpiceError(f"{deck}: error stream line {n} is not known ngspice "
                                   f"output: {line.strip()!r}")


def parse(text, deck):
    """The `name = value` pairs of an ngspice log. A line that is neither a result nor known
    ngspice output fails, and so does a result that is not a number."""
    lines = ["" if any(p.match(ln) for p in KNOWN) else ln for ln in text.splitlines()]
    return spice.parse_log("\n".join(lines), deck)


def run_deck(deck):
    """ngspice in batch on one deck in its folder, as signoff starts it (no raw file, so only
    the .control block runs); returns the printed pairs."""
    deck = Path(deck)
    exe = spice.ngspice()
    log, err = deck.with_suffix(".log"), deck.with_suffix(".err")
    # two files: merged, the streams' pieces of one message can land on separate lines
    with open(log, "w") as out, open(err, "w") as errors:
        code = subprocess.run([exe, "-b", deck.name], cwd=deck.parent, stdout=out,
                              stderr=errors,
                              env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    text = log.read_text(errors="replace")
    error_text = err.read_text(errors="replace")
    if code != 0:
        both = text + "\n" + error_text
        tail = spice.error_lines(both)[:2] or both.strip().splitlines()[-3:]
        raise spice.SpiceError(f"{deck}: ngspice exited with {code}: {' / '.join(tail)}")
    check_errors(error_text, deck)
    return parse(text, deck)


def run_one(crossing, bench, setup_, work, kit=kitmod.KIT):
    """Runs one bench at one crossing in work/CROSSING/BENCH; returns its figures."""
    folder = Path(work) / crossing.name / bench.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join(kitmod.spiceinit_lines(kit) + INIT) + "\n")
    deck = folder / f"{bench.name}.sp"
    deck.write_text(deck_text(crossing, bench, setup_, kit))
    return figures_of(run_deck(deck), bench, deck)


@dataclass
class Result:
    crossing: Crossing
    bench: Bench
    figures: dict | None
    error: str = ""


def run(setup_, crossings, work, kit=kitmod.KIT, echo=print):
    results = []
    for crossing in crossings:
        for bench in setup_.benches:
            try:
                result = Result(crossing, bench, run_one(crossing, bench, setup_, work, kit))
            except spice.SpiceError as e:
                said = str(e).replace(f"{setup_.root}/", "")
                result = Result(crossing, bench, None, " ".join(said.split()))
            echo(f"dibas crossings: {crossing.name} {bench.name}: "
                 + (result.error or "done"))
            results.append(result)
    return results


def misses(results):
    """(result, row, value) for every figure outside its row's limits."""
    out = []
    for r in results:
        if r.figures is None:
            continue
        for row in r.bench.rows:
            if not row.holds(r.figures[row.figure]):
                out.append((r, row, r.figures[row.figure]))
    return out


def _cell(value, rows):
    text = f"{value:.4g}"
    if rows:
        text += " " + ("PASS" if all(row.holds(value) for row in rows) else "MISS")
    return text


def report(setup_, crossings, results, command, today=None):
    today = today or datetime.date.today().isoformat()
    config = setup_.config.as_posix()
    about = textwrap.fill(
        "The specification holds the cell at five corners, and each ties the MOS, HBT, resistor "
        "and capacitor corners, the temperature and the supply together. Its ranges allow other "
        "combinations, so we run the cell's shortest benches at the crossings below, outside "
        "sign-off and CI. Each deck is put together as signoff does it, from the kit's corner "
        f"sections, `.temp`, `vdd`, the `[spice]` includes of `{config}`, the cell's netlist "
        "and the bench, and the coils take their TopMetal2 sheet resistance from the resistor "
        "section. The bias is the benches' own ideal bias. A figure that a row of "
        f"`{config}` names is judged against that row's limit. A run gives no result when "
        "ngspice stops with an error, a figure is missing, or a line of its log is neither a "
        "figure nor known ngspice output.", width=100)
    lines = [f"<!-- Generated by `{command}` (dibas/crossings.py) on {today}; do not edit. -->",
             "", f"# {setup_.cell} at the crossings", "", about, "",
             "| crossing | what | MOS | HBT | resistors | capacitors | TopMetal2 (ohm/sq) "
             "| temperature (C) | supply (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for c in crossings:
        s = c.sections()
        lines.append(f"| {c.name} | {c.about} | {s['mos']} | {s['hbt']} | {s['res']} | "
                     f"{s['cap']} | {c.rs_tm2():g} | {c.temp} | {c.vdd:.2f} |")

    for bench in setup_.benches:
        names = required(bench)
        lines += ["", f"## {bench.name}", ""]
        limits = [f"{r.figure} ({r.name}, {r.limit()})" for r in bench.rows]
        if limits:
            lines += ["Rows: " + ", ".join(limits) + ".", ""]
        lines += ["| crossing | " + " | ".join(names) + " |",
                  "|---|" + "---|" * len(names)]
        for r in results:
            if r.bench is not bench:
                continue
            if r.figures is None:
                lines.append(f"| {r.crossing.name} | no result |" + " |" * (len(names) - 1))
                continue
            cells = [_cell(r.figures[n], [row for row in bench.rows if row.figure == n])
                     for n in names]
            lines.append(f"| {r.crossing.name} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    missed = misses(results)
    failed = [r for r in results if r.figures is None]
    for r, row, value in missed:
        lines.append(f"- {row.name}: {row.bench}.{row.figure} = {value:.4g}{row.suffix()} at "
                     f"{r.crossing.name}, against {row.limit()}.")
    for r in failed:
        lines.append(f"- {r.bench.name} at {r.crossing.name} gave no result: "
                     + r.error.replace("|", "/"))
    if not missed and not failed:
        lines.append("Every figure holds its row at every crossing.")
    return "\n".join(lines) + "\n"


def main(config, bench_names, cell, crossing_names, out, work, kit, command):
    kitmod.kit_root(kit)
    unknown = [n for n in crossing_names if n not in BY_NAME]
    if unknown:
        raise CrossingError(f"dibas crossings: no crossing named {', '.join(unknown)}; "
                            f"the crossings are {', '.join(BY_NAME)}")
    crossings = [BY_NAME[n] for n in crossing_names]
    setup_ = load_setup(config, bench_names, cell)
    out = Path(out)
    if out.exists():
        out.unlink()
    results = run(setup_, crossings, work, kit)
    out.write_text(report(setup_, crossings, results, command))
    for r, row, value in misses(results):
        print(f"dibas crossings: MISS {row.name} at {r.crossing.name}: "
              f"{row.figure} = {value:.4g}{row.suffix()}, {row.limit()}")
    failed = [r for r in results if r.figures is None]
    print(f"dibas crossings: wrote {out}")
    return 1 if failed else 0
