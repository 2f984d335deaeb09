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

Built so far:

- The input stage (`input_stage`): common-base npn13G2 pair with capacitive cross-coupling,
  folded into sg13_lv_nmos common-gate cascodes through centre-tapped coils. `dibas size
  --stage input` sizes it from the device tables and the coil model and writes
  `sizing/input_stage.toml`; `dibas apply` writes that into the xschem schematic. `dibas
  predict --stage input --corner NAME` gives its gain, NF, S11 and bias at any of the 27
  conditions from the tables alone, and the `input_prove` bench holds the prediction against
  ngspice. Its benches (operating point, S11 and gain, noise) run at the five corners; its
  layout is not drawn yet. See `doc/input_stage.md`.
- Device tables of npn13G2 (by collector current density, Nx 1 and 4: fT, the capacitances,
  rb and the 24 GHz noise parameters), sg13_lv_nmos and sg13_lv_pmos (by VGS and VDS: gm/ID,
  fT, gmb, the node capacitances, gate resistance and drain noise; the nmos also as a switch),
  rppd, rsil and cap_cmim at all 27 conditions (three processes, -40/27/125 C,
  1.08/1.2/1.32 V), committed under `tables/` with their generator. See
  `doc/characterisation.md`.
- The inductors: square TopMetal2 spirals of one or two turns over a slotted Metal1 shield,
  a lumped model with its stated Q at 24 GHz (subcircuit `models/inductors.spice`), the
  front-end's four coils chosen by `dibas inductors`, and `dibas check-spirals GDS NETLIST`,
  which holds each drawn spiral to its netlist instance and its shield. L and R come from the
  project's own filament solve of the drawn path, the capacitances from a 2-D field solve.
  Centre-tapped coils (the kit's `inductor3`) are drawn, modelled and checked too. The test
  cells `spiral_la` (one spiral of La) and `spiral_diff` (a centre-tapped coil) pass DRC, LVS
  through the kit's KLayout deck, and pex on the netlists that `make extracted` builds. See
  `doc/inductors.md`.

The design review's findings and what covers each are in `doc/design_review.rst`.

## What the machine needs

Check these before the first command:

| what | how it is found | checked by |
|---|---|---|
| the ihp-sg13g2 kit | `$PDK_ROOT/ihp-sg13g2` | `ls $PDK_ROOT/ihp-sg13g2/libs.tech` |
| a Python 3.11 or later that has KLayout's module | `$PYTHON_EXE`; the venv is made from it with its system packages | `$PYTHON_EXE -c 'import klayout.db'` |
| the project's sign-off | `signoff` on PATH | `signoff help` |
| ngspice 45, xschem, Magic and KLayout | on PATH | `ngspice -v`, `xschem -v`, `magic --version`, `klayout -v` |
| PyPI | reached by pip on the first `make`, which installs numpy, spicelib, pytest and matplotlib into `.venv` | |

The kit's xschem and ngspice set-up read the kit's name from `$PDK`. Some machines set it to
another kit. The Makefiles force `ihp-sg13g2`, so give `PDK=ihp-sg13g2` only where you start a
tool yourself.

## Build and sign off

    make

It takes about half a minute on an idle machine, the first run's `.venv` included, about a
minute more when `dibas inductors` (the spirals and their model) reruns, which it does when the
coil code or a fit is newer than `models/inductors.spice`, and about two minutes more when
`dibas size --stage input` reruns, which it does when the sizing code, the coil model or a
device table is newer than `sizing/input_stage.toml` (a fresh clone may be either). It writes
the netlists, draws the spiral cells' GDS, extracts them and runs `signoff run
signoff/frontend_diff.toml`. The tools' own output goes to log files
(`build/log/CELL.xschem.log`, and `build/log/CELL_core.extract.log` for the spiral cells), and
a step that fails prints the end of its log. signoff prints a line for each check and ends with the
verdict. Today the verdict is

    SIGNOFF OPEN frontend_diff (not signed off): 4 passed; open: lvs, spec; not applicable: lef, rebuilt, goals

and `make` exits 0. OPEN means that everything that failed is listed in `signoff/pending`,
each row with its worst figure and its cause. Only `SIGNOFF PASS` is signed off. `SIGNOFF
FAIL` means that something failed that the pending list does not cover, and `make` stops with
an error.

The results are under `build/signoff/frontend_diff/`, which every `signoff run` empties first:

| file | holds |
|---|---|
| `spec/table.md` | each row of the specification: its limit, the worst value and the corner where it falls, the least and greatest values, and whether it was met |
| `spec/values.csv` | every figure at every corner, with the netlist it was measured on |
| `report.json` | the verdict, the figures (cell areas among them) and every check with its items |
| the other folders (`cells/`, `drc/`, `spec/input_op/`, `faults/`, ...) | each tool's script, command line and log |

The layouts are in `build/gds/` and the extracted netlists of the cells with spirals in
`build/extracted/`. `input_stage` has no layout now (its old one no longer matches the
schematic), so its rows are measured on the schematic netlist and stand open until it is
redrawn.

The input stage's benches are plain ngspice decks that signoff runs at the five corners:

| bench | prints |
|---|---|
| `benches/input_op.sp` | `vce_min_v`, `vbc_max_v`, `vgs_min_v`, `vds_margin_min_v` (each the worse side's), `ic_p_ma`, `ic_n_ma`, `id_casc_ma` |
| `benches/input_sp.sp` | `s11_max_db` (differential-mode, the largest from 22 to 26 GHz), `s11_24_db`, `gain_db` (at 24 GHz, OP - ON over the source EMF) |
| `benches/input_noise.sp` | `nf_db` (24 GHz) and `nf_max_db` (22 to 26 GHz), referred to a 290 K source |

All three bias the stage alike and ideally until the reference cell exists: the reference's
current (VT ln 8 over the kit's rppd) is copied into a diode npn13G2 for VB and a
diode-connected sg13_lv_nmos for VG. Each output drives the same noiseless stand-in for the
second stage's input (`[load]` in the sizing file). `tests/test_input_op.py` and
`tests/test_input_benches.py` hold the figures against lone devices, hand values and stand-in
cells in `tests/cases/`.

`make` rewrites these committed files from their sources:

| file | written by | from |
|---|---|---|
| `xschem/input_stage.sch` | `dibas apply` | `sizing/input_stage.toml` |
| `cells/input_stage.spice` | xschem | the schematic |
| `cells/input_stage_params.spice` | `dibas params` | `sizing/input_stage.toml` |
| `models/inductors.spice`, `sizing/inductors.toml`, the coil table in `doc/inductors.md` | `dibas inductors` | `dibas/coils/` and `tables/coils/fit*.csv` (it reruns only when one of them changes; it solves its finalists, about a minute) |
| `sizing/input_stage.toml` | `dibas size --stage input` (`make sizes`; about two minutes on one core) | `dibas/stage/`, the device tables and the coil model (it reruns only when one of them changes) |

A clean `git status` after `make` means that they all still match their sources. If one of
them shows as changed, a source changed, and the rewritten file belongs in the same commit.

Two slower generators are not part of `make`; like the device tables (`make tables`), each is
its own target:

| file | written by | from |
|---|---|---|
| `tables/coils/solve.csv`, `tables/coils/solve_tapped.csv` | `make coil-table` (`dibas coil-table [--tapped]`; 19 and 29 min on 6 to 7 cores) | the filament solve of 260 drawn spirals and 186 centre-tapped coils (`dibas/coils/solves.py`, `dibas/coils/tapped.py`, `dibas/coils/filament.py`) |
| `tables/coils/fit.csv`, `tables/coils/fit_tapped.csv`, `tables/coils/fit_caps.csv` | `make coil-fit` (`dibas coil-fit [--tapped\|--caps]`; seconds) | the coil models fitted to the solve tables and the coils' capacitances fitted to the field solve (`dibas/coils/fit.py`, `dibas/coils/tapped.py`, `dibas/coils/caps.py`) |

## Tests

    make test

It takes 6 to 8 minutes on 2 cores. The longest parts are the nine tt conditions of the
device tables, rerun and compared with the committed ones (`tests/test_tables_fresh.py`, which
prints a line per condition as each one ends), the coils' fresh filament solves
(`tests/test_coil_fit.py`, `tests/test_filament.py`) and a fresh run of `dibas inductors`
(`tests/test_inductors_cmd.py`).

## Looking at the design

The schematic opens in xschem with the kit's rc file:

    PDK=ihp-sg13g2 xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc xschem/input_stage.sch

With `PDK` set to another installed kit, this rc file loads that kit's menus, DRC script and
models. Change a size in `sizing/input_stage.toml`, never in the schematic, because `dibas
apply` overwrites the devices' attributes on the next `make`. A netlist written from
xschem's menu goes to `simulations/`; `make netlists` writes `cells/`.

A layout opens in KLayout with the SG13G2 technology, so its layers show by the kit's names
and colours (after `make`, which writes the GDS):

    klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt build/gds/spiral_la.gds

The GDS is not committed, but a picture of each built layout is
(`doc/figures/layout_spiral_la.png`, `doc/figures/layout_spiral_diff.png`), drawn by
`layout/figures.py` in the kit's layer colours with

    make layout-figures

and so is a picture of the schematic (`doc/figures/input_stage_schematic.png`, drawn by
`python xschem/figure.py xschem/input_stage.sch doc/figures/input_stage_schematic.png`, which
needs Debian's imagemagick).

## Adding a cell

A cell is `sizing/CELL.toml` (its sizes, the `[instances]` that take them with each one's kit
device, and the benches' ideal bias in `[bias]`), `xschem/CELL.sch`, and `layout/CELL.py` where
it has a layout. Add its name to `CELL_NAMES` in the Makefile: `make netlists` then netlists it
beside the others. A cell with a layout goes in layout/Makefile's `LAYOUT_CELLS` too, and `make
gds` draws its devices into `build/gds/CELL/devices/` and assembles them. A second size of a
cell builds elsewhere without touching the committed files:

    make netlists SIZING_input_stage=tests/cases/input_copy_seed.toml \
        SCH=build/wide/xschem CELLS=build/wide/cells
    signoff run signoff/frontend_diff.toml -D cells=build/wide/cells --only spec

A coil in a schematic takes the kit's `inductor2` or `inductor3` symbol; the netlist step
strips the `m=1` that the symbols' format writes (our own subcircuits take no m=) and stops on
any other m=. A spiral cell is a sizing file with `kind = "inductor2"` or `"inductor3"` in
layout/Makefile's `SPIRALS` and the Makefile's `SPIRAL_CELLS`, as `spiral_la` and
`spiral_diff` are.

## Other jobs

Device tables at the 27 conditions (about 80 s on 8 cores; `JOBS=N` sets the workers), their
figures, and the design review's questions answered from them:

    make tables
    make figures
    .venv/bin/dibas findings

The input stage's shortest benches at the crossings that the five corners do not hold (slow
and cold at both supplies, fast and hot at 1.08 V, passives against transistors), into
`doc/crossings.md`:

    make crossings

`.ci/run` is what CI runs: `make test`, then the netlists, GDS and extracted netlists,
`signoff run signoff/frontend_diff.toml` and `signoff/pending`. It passes on SIGNOFF PASS or
OPEN and fails otherwise.

## Layout of the repository

| folder | holds |
|---|---|
| `sizing/` | device sizes, the one place each is written, with the instances that take them |
| `xschem/` | schematics and symbols; `make netlists` runs `dibas apply`, then xschem writes `cells/` |
| `cells/` | SPICE netlists that LVS and the benches use (written by xschem, committed) |
| `layout/` | Magic Tcl (devices) and klayout.db scripts (placement, wiring, spirals, layout pictures); `make gds` |
| `extract/` | the netlists that cells with spirals sign off on; `make extracted` |
| `models/` | the `inductor2` subcircuit, written by `dibas inductors` |
| `benches/` | ngspice decks that signoff runs at every corner |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `dibas/` | the Python package (`dibas size`, `dibas predict`, `dibas apply`, `dibas params`, `dibas tcl`, `dibas characterise`, `dibas findings`, `dibas figures`, `dibas inductors`, `dibas check-spirals`, `dibas crossings`) |
| `tables/` | device tables at the 27 conditions, written by `dibas characterise` (`make tables`) |
| `doc/` | design notes, their figures and the review table `doc/design_review.rst` |
| `studies/` | short simulations run once outside CI, each with its deck and result |
| `tests/` | pytest; inputs that the project writes in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` |
