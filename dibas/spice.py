"""Runs ngspice in batch through spicelib, one thread a run and one folder a run.

A run writes its deck, a .spiceinit with the kit's OSDI models and the log into its own
folder, so that runs in parallel workers never share a file. Every limit is a count: ngspice's
DC iteration limits are set in the deck (ITERATION_LIMITS) and a run that reaches one stops
with an error. Nothing is limited in seconds.

A run fails with SpiceError, naming the deck, when ngspice is missing, exits non-zero, prints
an error, or prints a line that is neither one of ngspice's known progress lines nor a
`name = value` line with a number. The decks print their results as `name = value`, in the
order the deck gives them, and may write raw files that read_raw() reads.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from dibas import kit as kitmod

# DC operating-point and sweep iterations, gmin and source steps: counts, not seconds.
ITERATION_LIMITS = ".options itl1=300 itl2=200 gminsteps=20 srcsteps=20"
SEED = 1

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# ngspice's own progress lines, which carry no result. Anything else that is not a
# `name = value` line fails the run: an unknown line is never read as a pass.
CHATTER = [re.compile(p) for p in (
    r"^\s*$",
    r"^Note: No compatibility mode selected!$",
    r"^Circuit: ",
    r"^Doing analysis at TEMP = \S+ and TNOM = \S+$",
    r"^Using SPARSE 1\.3 as Direct Linear Solver$",
    r"^No\. of Data Rows : \d+$",
    r"^binary raw file \S+$",
    # OSDI models announcing themselves (seen in signoff's logs of the same kit)
    r"^\s*PSP103VA(:| models) ",
    r"^\s*r3_cmc(:| models) ",
    r"^\s*mosvar(:| models) ",
    r"^\s*psp103(_nqs)?(:| models) ",
    r"^ngspice-\d+ done$",
    # convergence aids starting and finishing
    r"^Note: Starting (spice3 |true |dynamic )?gmin stepping$",
    r"^Note: (spice3 |true |dynamic )?gmin stepping completed$",
    r"^Note: Starting source stepping$",
    r"^Note: Source stepping completed$",
    # Steps on the way to an operating point; with strict_errorhandling ngspice exits
    # non-zero where no step finds one, and that fails the run.
    r"^Warning: singular matrix:  check nodes? \S+( and \S+)?$",
    r"^Warning: (spice3 )?gmin stepping failed$",
    r"^Warning: source stepping failed$",
    r"^Note: Transient op started$",
    r"^Note: Transient op finished successfully$",
    # The HBT's self-heating model prints this once in the first DC iterations and then
    # converges (kit notes); the results are still checked to be finite by their readers.
    r"^The temperature limiting function received NaN\.$",
    r"^Please check your power dissipation and improve your heat sink Rth!$",
    r"^\s*This message will be shown only once\.$",
    # the console banner of a batch run
    r"^\*\*",
    r"^Batch mode$",
    r"^Simulation output goes to rawfile: ",
    r"^Comments and warnings go to log-file: ",
)]
ERROR = re.compile(r"error|fatal|abort|iteration limit|singular matrix|timestep too small|"
                   r"no convergence|gmin stepping failed|source stepping failed|nan\b",
                   re.IGNORECASE)


class SpiceError(RuntimeError):
    """A run that did not give a result; the message names the deck."""


def ngspice():
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice is not on PATH: DIBAS runs every characterisation in ngspice")
    return exe


def write_deck(folder, name, body, kit=kitmod.KIT):
    """Writes `body` as folder/name.sp with the seed, the iteration limits and a .spiceinit
    that loads the kit's OSDI models; returns the deck's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # strict_errorhandling: ngspice stops at the first failed operating point or error
    # instead of running the later analyses on a failed one.
    init = kitmod.spiceinit_lines(kit) + ["set strict_errorhandling"]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    lines = body.rstrip("\n").split("\n")
    # The title line stays first; the limits and the seed follow it.
    lines[1:1] = [ITERATION_LIMITS, f".options seed={SEED}"]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def error_lines(text):
    """The lines of an ngspice log that report an error and are no known chatter, stripped."""
    return [line.strip() for line in text.splitlines()
            if ERROR.search(line) and not any(p.search(line) for p in CHATTER)]


def parse_log(text, deck):
    """The `name = value` lines of an ngspice log, in order, as (name, float) pairs."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        m = VALUE.match(line)
        if m:
            if not NUMBER.match(m.group(2)):
                raise SpiceError(f"{deck}: line {n} holds no number: {line.strip()!r}")
            out.append((m.group(1), float(m.group(2))))
            continue
        if any(p.search(line) for p in CHATTER):
            continue
        if ERROR.search(line):
            raise SpiceError(f"{deck}: ngspice reports: {line.strip()}")
        raise SpiceError(f"{deck}: line {n} is not a result nor a known ngspice line: "
                             f"{line.strip()!r}")
    return out


def run(deck):
    """Runs one deck in its folder through spicelib; returns the parsed `name = value` pairs."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    deck = Path(deck)
    exe = ngspice()
    sim = NGspiceSimulator.create_from(exe)
    # No compatibility mode: the kit's decks are plain ngspice, as signoff runs them.
    sim.set_compatibility_mode("")
    env_threads = {"OMP_NUM_THREADS": "1"}
    old = {k: os.environ.get(k) for k in env_threads}
    os.environ.update(env_threads)
    try:
        with open(deck.with_suffix(".out"), "w") as out:
            code = sim.run(deck.name, cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    finally:
        for k, v in old.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace") if log.is_file() else ""
    console = deck.with_suffix(".out").read_text(errors="replace")
    if code != 0:
        said = error_lines(text)
        tail = said[:2] or (text + console).strip().splitlines()[-3:]
        raise SpiceError(f"{deck}: ngspice exited with {code}: {' | '.join(tail)}")
    if not text:
        raise SpiceError(f"{deck}: ngspice wrote no log")
    parse_log(console, deck)
    return parse_log(text, deck)


def read_raw(path):
    """A binary raw file that a deck wrote with `write`, as {trace name (lower case): numpy
    array}. ngspice's layout: text header lines up to 'Binary:', then for each point the
    values of every variable as float64 (complex plots: a real and an imaginary float64).
    spicelib's reader takes minutes and gigabytes on the thousands of traces of a noise
    summary, so the decks' raw files are read here."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: the deck wrote no raw file")
    data = path.read_bytes()
    end = data.find(b"Binary:\n")
    if end < 0:
        raise SpiceError(f"{path}: not a binary raw file (no 'Binary:' line)")
    head = data[:end].decode("ascii", errors="replace").splitlines()
    try:
        flags = next(h.split(":", 1)[1].split() for h in head if h.startswith("Flags:"))
        nvar = int(next(h.split(":", 1)[1] for h in head if h.startswith("No. Variables:")))
        npts = int(next(h.split(":", 1)[1] for h in head if h.startswith("No. Points:")))
        start = head.index("Variables:") + 1
        names = [head[start + k].split()[1].lower() for k in range(nvar)]
    except (StopIteration, ValueError, IndexError) as e:
        raise SpiceError(f"{path}: garbled raw header: {e}") from e
    width = 2 if "complex" in flags else 1
    body = len(data) - end - len(b"Binary:\n")
    if body != 8 * nvar * npts * width:
        raise SpiceError(f"{path}: {body} bytes of values where the header asks "
                         f"{nvar} x {npts} x {width} float64")
    values = np.frombuffer(data, dtype="<f8", offset=end + len(b"Binary:\n"))
    values = values.reshape(npts, nvar, width)
    if width == 2:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    if not np.isfinite(table).all():
        raise SpiceError(f"{path}: holds a value that is not a number")
    return {n: table[:, k] for k, n in enumerate(names)}
