# DIBAS

DIBAS sizes receiver front-ends on IHP SG13G2 from characterised devices: npn13G2 by current
density, sg13_lv_nmos by gm/ID, ngspice at -40/27/125 C and 1.08/1.2/1.32 V per process
corner, and inductors from its own lumped model with a stated Q.

Its first design, `frontend_diff`, ports the differential 24 GHz front-end of *Two 24 GHz
Receiver Front-ends in 130-nm CMOS using SOP Technology* (Section II): common-base cascode
input stage with capacitive cross-coupling, cascode second stage, passive double-balanced
sg13_lv_nmos mixer and open-drain IF buffers. The specification is the locked
`signoff/frontend_diff.limits.toml`; what is not met or not built yet is listed in
`signoff/pending`.

Built so far: the input stage (`input_stage`): xschem schematic, layout from Magic's
generators and the kit's npn13G2 PCell placed with klayout.db from the devices' boxes and
pins, and its operating-point bench. Its sizes are written once, in `sizing/input_stage.toml`;
`dibas apply` writes them into the schematic and the layout scripts read the same file. The
design review's findings and what covers each are in `doc/design_review.rst`.

DIBAS's device tables are built: npn13G2 by collector current density (Nx 1 and 4, fT, the
capacitances, rb and the 24 GHz noise parameters), sg13_lv_nmos by VGS (gm/ID, fT, Cgg) and as
a switch, and rppd, rsil and cap_cmim, at all 27 conditions (three processes, -40/27/125 C,
1.08/1.2/1.32 V), committed under `tables/` with their generator. How they are made, their
checks, figures and findings are in `doc/characterisation.md`.

The inductors are the project's own: square TopMetal2 spirals of one or two turns over a
slotted Metal1 shield (`dibas/spiral.py`, drawn by `layout/spiral.py`), a lumped model with
its stated Q at 24 GHz (`dibas/inductor.py`; subcircuit `models/inductors.spice`, L and R only,
R in a DC and a skin part that follow temperature and the TopMetal2 sheet resistance), the
front-end's four coils chosen by `dibas inductors` (`sizing/inductors.toml`), and
`dibas check-spirals GDS NETLIST`, which holds each drawn spiral to its netlist instance and
its shield and prints its leads. The test cell `spiral_la` (one spiral of la) passes DRC, LVS
through the kit's KLayout deck, and pex on the netlist that `make extracted` builds (Magic's
extraction without the spiral, plus the model's spiral, capacitances and leads). See
`doc/inductors.md`.

## Set-up and use on a fresh machine

Main job (makes the venv; DIBAS chooses the spirals and writes their model; then netlists,
layout, the extracted netlists of cells with spirals, and the sign-off of what exists):

    make

Tests (makes the venv from `$PYTHON_EXE`, which has klayout, then runs pytest):

    make test

Device tables at the 27 conditions (about 80 s on 8 cores; `JOBS=N` sets the workers), their
figures, and the design review's questions answered from them:

    make tables
    make figures
    .venv/bin/dibas findings

`.ci/run` runs `make test` (which reruns the nine tt conditions and compares them with the
committed tables), builds netlists, GDS and the extracted netlists (`make extracted`), runs
`signoff run signoff/frontend_diff.toml` and prints `signoff/pending`; it passes on
SIGNOFF PASS or OPEN and fails otherwise.

## Tools

- `signoff` (on the machine's PATH) is the project's sign-off; the project needs it. Its last
  line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
  that failed is on the pending list.
- ngspice 45, xschem, Magic and KLayout (its Python module in `$PYTHON_EXE`), with the
  ihp-sg13g2 kit under `$PDK_ROOT`.
- Python packages, installed into `.venv` from PyPI by `make`: numpy, spicelib (runs
  ngspice), pytest and matplotlib (the figures).

## Layout of the repository

| folder | holds |
|---|---|
| `sizing/` | device sizes, the one place each is written, with the instances that take them |
| `xschem/` | schematics and symbols; `make netlists` runs `dibas apply`, then xschem writes `cells/` |
| `cells/` | SPICE netlists that LVS and the benches use (written by xschem, committed) |
| `layout/` | Magic Tcl (devices) and klayout.db scripts (placement, wiring, spirals); `make gds` |
| `extract/` | the netlists that cells with spirals sign off on; `make extracted` |
| `models/` | the `inductor2` subcircuit, written by `dibas inductors` |
| `benches/` | ngspice decks that signoff runs at every corner |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `dibas/` | the Python package (`dibas apply`, `dibas tcl`, `dibas characterise`, `dibas findings`, `dibas figures`, `dibas inductors`, `dibas check-spirals`) |
| `tables/` | device tables at the 27 conditions, written by `dibas characterise` (`make tables`) |
| `doc/` | design notes and the review table `doc/design_review.rst` |
| `studies/` | short simulations run once outside CI, each with its deck and result |
| `tests/` | pytest; inputs that the project writes in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` |
