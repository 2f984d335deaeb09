"""input_prove: DIBAS's prediction of the input stage held against ngspice at one corner.

signoff runs this once per corner from the project's root. We predict the stage twice with
`dibas predict` (from the corner's tables and the coil model, and the old scripts' way from the
tt tables with ideal coils and a PTAT bias), run input_op, input_sp and input_noise on
$SIGNOFF_NETLIST, and print each prediction's error in gain, NF and the worst device's current,
with the figures they come from. A failed simulation or prediction, a missing figure or a line
that cannot be read exits non-zero with the reason.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from dibas import kit, spice

BENCHES = Path(__file__).resolve().parent
PARAMS_NAME = "input_stage_params.spice"

# figure: (bench, unit)
FIGURES = {
    "gain": ("input_sp", "db"),
    "nf": ("input_noise", "db"),
    "ic_p": ("input_op", "ma"),
    "ic_n": ("input_op", "ma"),
    "id_casc": ("input_op", "ma"),
}
DEVICES = ("ic_p", "ic_n", "id_casc")
INCLUDE = re.compile(r"^\s*\.include\s+(\"[^\"]*\"|'[^']*'|\S+)\s*$", re.IGNORECASE)


class ProveError(SystemExit):
    """A run that gives no figure; exits non-zero with its reason."""

    def __init__(self, reason):
        super().__init__(f"input_prove: {reason}")


def params_file(header):
    """The params file among the header's .include lines (the one ending in
    input_stage_params.spice)."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise ProveError(f"cannot read the header {header}: {error.strerror}")
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and match.group(1).strip("\"'").endswith(PARAMS_NAME):
            found.append(match.group(1).strip("\"'"))
    if len(found) != 1:
        raise ProveError(f"the header {header} includes {len(found)} files ending in "
                         f"{PARAMS_NAME}; exactly one is needed")
    return found[0]


def check_corner(env):
    """The corner that DIBAS predicts must be the one that signoff simulates."""
    name = env.get("SIGNOFF_CORNER", "")
    if name not in kit.CORNERS:
        raise ProveError(f"DIBAS knows no corner {name!r} (SIGNOFF_CORNER); it predicts "
                         f"{', '.join(kit.CORNERS)}")
    condition = kit.CORNERS[name]
    sections = kit.PROCESSES[condition.process]
    expected = {"SIGNOFF_PROCESS": condition.process,
                "SIGNOFF_RES": sections["res"].split("_")[1],
                "SIGNOFF_CAP": sections["cap"].split("_")[1],
                "SIGNOFF_HBT": sections["hbt"].split("_")[1]}
    differ = [f"{key} is {env.get(key)!r}, DIBAS's {name} has {value!r}"
              for key, value in expected.items() if env.get(key) != value]
    for key, value in (("SIGNOFF_TEMP", condition.temp), ("SIGNOFF_VDD", condition.vdd)):
        try:
            same = abs(float(env.get(key, "")) - value) < 1e-9
        except ValueError:
            same = False
        if not same:
            differ.append(f"{key} is {env.get(key)!r}, DIBAS's {name} has {value}")
    if differ:
        raise ProveError("the corner differs: " + "; ".join(differ))
    return name


def read_predict(text, source):
    """The `name = value` lines of `dibas predict`; any other line fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = spice.VALUE.match(line)
        if not match or not spice.NUMBER.match(match.group(2)):
            raise ProveError(f"{source}: line {number} is not `name = number`: {line.strip()!r}")
        if match.group(1) in figures:
            raise ProveError(f"{source}: {match.group(1)} is printed twice")
        figures[match.group(1)] = float(match.group(2))
    return figures


def read_bench(text, bench, names):
    """The named figures from a bench's ngspice output; the other lines are the bench's own."""
    said = spice.error_lines(text)
    if said:
        raise ProveError(f"{bench}: ngspice reports: {' | '.join(said[:3])}")
    figures = {}
    for line in text.splitlines():
        match = spice.VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not spice.NUMBER.match(value):
            raise ProveError(f"{bench}: {name} is not a number: {line.strip()!r}")
        if name in figures:
            raise ProveError(f"{bench}: {name} is printed twice")
        figures[name] = float(value)
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ProveError(f"{source} gives no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def predict(corner, params, folder, typical):
    """Runs `dibas predict` for the input stage; its output is kept in the folder."""
    command = [sys.executable, "-m", "dibas", "predict", "--stage", "input",
               "--corner", corner, "--params", str(params)]
    if typical:
        command.append("--typical-ideal")
    done = subprocess.run(command, capture_output=True, text=True)
    name = "predict_typical" if typical else "predict"
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        reason = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        raise ProveError(f"dibas {' '.join(command[3:])} exited with {done.returncode}: "
                         f"{reason}")
    figures = read_predict(done.stdout, name)
    return need(figures, [f"{f}_{FIGURES[f][1]}" for f in FIGURES], name)


def simulate(bench, header, netlist, folder):
    """One bench on the netlist, in its own folder, as signoff would write its deck."""
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    if not lines:
        raise ProveError(f"benches/{bench}.sp is empty")
    run = folder / bench
    run.mkdir(parents=True, exist_ok=True)
    deck = [lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]
    (run / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run([spice.ngspice(), "-b", "run.sp"], cwd=run, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    (run / "run.log").write_text(output)
    if done.returncode:
        said = spice.error_lines(output) or output.strip().splitlines()[-2:] or ["no output"]
        raise ProveError(f"{bench}: ngspice exited with {done.returncode}: "
                         f"{' | '.join(said[:3])}")
    names = [f"{f}_{unit}" for f, (source, unit) in FIGURES.items() if source == bench]
    return need(read_bench(output, bench, names), names, bench)


def bias_error(predicted, measured):
    """The largest |predicted - ngspice| / ngspice over the devices' currents, in %, and the
    device where it falls."""
    worst = None
    for device in DEVICES:
        key = f"{device}_ma"
        if measured[key] == 0:
            raise ProveError(f"ngspice gives {key} = 0, so no relative error can be taken")
        error = abs(predicted[key] - measured[key]) / abs(measured[key]) * 100
        if worst is None or error > worst[0]:
            worst = (error, device)
    return worst


def report(predicted, typical, measured):
    """The printed lines: each figure as predicted, as the typical tables give it and from
    ngspice, then the errors."""
    lines = []
    for figure, (_, unit) in FIGURES.items():
        key = f"{figure}_{unit}"
        for kind, source in (("predicted", predicted), ("typical", typical),
                             ("ngspice", measured)):
            lines.append(f"{figure}_{kind}_{unit} = {source[key]:.10g}")

    for suffix, source in (("", predicted), ("_typical", typical)):
        gain = abs(source["gain_db"] - measured["gain_db"])
        nf = abs(source["nf_db"] - measured["nf_db"])
        bias, device = bias_error(source, measured)
        lines += [f"gain_error{suffix}_db = {gain:.10g}",
                  f"nf_error{suffix}_db = {nf:.10g}",
                  f"bias_error{suffix}_pct = {bias:.10g}",
                  f"input_prove: the{suffix.replace('_', ' ')} bias error is worst at {device}"]
    return lines


def main(env=os.environ):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(key):
            raise ProveError(f"{key} is not set; signoff runs this bench")
    corner = check_corner(env)
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    params = params_file(header)

    predicted = predict(corner, params, folder, typical=False)
    typical = predict(corner, params, folder, typical=True)
    measured = {}
    for bench in ("input_op", "input_sp", "input_noise"):
        measured.update(simulate(bench, header, netlist, folder))

    print("\n".join(report(predicted, typical, measured)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
