# input_stage: first-cut sizes

The common-base cascode input stage with capacitive cross-coupling of *Two 24 GHz Receiver
Front-ends in 130-nm CMOS using SOP Technology*, Section II-A (Fig. 3a), ported to SG13G2.
Schematic `xschem/input_stage.sch` (netlist `cells/input_stage.spice`), sizes
`sizing/input_stage.toml`, layout `layout/input_stage.py`. Pins `EP EN OP ON VB VG VSS`.

![input_stage schematic](figures/input_stage_schematic.png)

The schematic is drawn with the signal path as wires: each cascode above its HBT, the
cross-coupling capacitors crossing the centre line, and R1 and R2 from the bases to the VB rail
(picture drawn by `python xschem/figure.py xschem/input_stage.sch
doc/figures/input_stage_schematic.png`, 2026-12-23).

## Sizes and where they come from

| device | size | reason |
|---|---|---|
| Q1, Q2 npn13G2 (common base) | Nx = 4 | DR10: Ic about 0.26 mA per side gives gm about 10 mS, the 2 gm = 1/50 ohm match with cross-coupling; Nx divisible by 4 for the quarter-area faults |
| C1, C2 cap_cmim (emitter to opposite base) | 20 x 20 um | large against the HBT's input capacitance, so the base swings opposite to the emitter (about 0.6 pF at the kit's 1.5 fF/um^2; first cut, not yet simulated at 24 GHz) |
| R1, R2 rppd (VB to each base) | w 0.5 um, l 10 um | 20 squares, several kohm, large against the 100 ohm order of the base's RF impedance so the bias does not load the base |
| M1, M2 sg13_lv_nmos (common-gate cascode) | w 2 um, l 0.13 um, ng 2 | small width for a high current density (about 0.1 mA/um), which keeps the cascode's fT up (DR3) |

## Operating point (bench `benches/input_op.sp`)

The bench holds what the cell does not have yet: emitters to VSS and outputs to VDD through
ideal 1 nH inductors, VB from a diode-connected npn13G2 fed by an ideal PTAT current that
scales with T/300 K, and VG from an ideal source. They stand in for the emitter coils, the
loads and the bias reference with its replicas, which are not built yet, and they stay in the
bench, never in the cell. The diode is a kit device, not an ideal element.

The bias values come from the `[bias]` table of `sizing/input_stage.toml`, like the sizes:

| key | value | sets |
|---|---|---|
| `ref_nx` | 4 | the diode's Nx; at the pair's Nx each side carries the reference current |
| `ref_ma` | 0.26 mA | the reference current at 300 K |
| `cascode_gate_v` | 1.05 V | the cascode gate |

`dibas params` writes the sizes and these values as `.param input_stage_KEY` lines into
`cells/input_stage_params.spice` beside the netlist, and signoff includes that file through
`$cells`, so a second size built elsewhere brings its own bias. The bench writes no size or
bias value itself. VG = 1.05 V is the highest gate bias that stays below the lowest supply
(1.08 V), which gives the HBT the largest VCE = VG - VGS that a fixed gate source can give at
every corner.

Figures from `signoff run signoff/frontend_diff.toml` on the extracted input_stage, run
2026-12-23 (vbc_max_v is the higher base-collector voltage of the two HBTs; above 0 V the
collector junction is forward-biased; ic_p_ma and ic_n_ma are the RFP and RFN sides' currents):

| corner | vce_min_v | vbc_max_v | vgs_min_v | vds_min_v | ic_p_ma | ic_n_ma |
|---|---|---|---|---|---|---|
| tt | 0.185 | 0.591 | 0.865 | 1.015 | 0.240 | 0.240 |
| slow_hot | 0.112 | 0.576 | 0.938 | 0.968 | 0.263 | 0.263 |
| fast_cold | 0.258 | 0.575 | 0.792 | 1.062 | 0.195 | 0.195 |
| slow_cold | 0.154 | 0.690 | 0.896 | 0.926 | 0.186 | 0.186 |
| fast_hot | 0.203 | 0.470 | 0.847 | 1.117 | 0.321 | 0.321 |

Each side carries less than the reference's 0.26 mA x T/300 K (0.240 against 0.260 mA at
tt). The base current's drop across the rppd base resistor, the saturated HBT and the diode's
self-heating (it dissipates more than the pair's HBTs) all lower it. The two sides are equal
because the cell is symmetric, and a one-sided fault shows as two different currents.

The project's rows `input_vce` (vce_min_v >= 0.25 V) and `input_vbc` (vbc_max_v <= 0 V,
DR20) hold the stage out of saturation. `input_vce` holds only at fast_cold and `input_vbc`
at no corner: the HBT is saturated, its collector junction forward-biased by 0.47 to 0.69 V.
Both are listed in `signoff/pending` with their worst figures (0.112 V at slow_hot,
+0.690 V at slow_cold). Cause: the stacked cascode's VGS is 0.79 to 0.94 V (vgs_min_v above),
and a fixed VG cannot rise above the 1.08 V supply, so VCE = VG - VGS stays small. The cascode
is to be AC-coupled instead (DR11), which is the next version of this cell.

Second simulations (`.venv/bin/python -m pytest tests/test_input_op.py`, run 2026-12-23, tt
models at 27 C unless stated, schematic netlist with the committed params file):

| figure | bench | held against | tolerance |
|---|---|---|---|
| VGS, each side | 0.8651 V | lone sg13_lv_nmos at the same drain current, VDS and source voltage: 0.8651 V | 5 mV |
| VBC, each side | 0.5911 V | lone npn13G2 of the same Nx at the bench's collector current and VCE, VBE - VCE: 0.5911 V | 1 mV |
| each side's current, 27 C | 0.2399 mA | 0.26 mA x T/300 K x Nx/ref_nx: 0.2601 mA | up to 15 % below |
| each side's current, 125 C | 0.3000 mA | the same law: 0.3451 mA | up to 15 % below |
| currents with Nx 4/1, both orders | 0.2401 and 0.0629 mA (ratio 3.81) | a ratio of 4 | 10 % |

The same file runs the bench with one HBT at a quarter of the other's area, in both orders,
and checks that the lower VCE, VGS and VDS and the higher VBC are picked whichever side holds
them. A run without the params file, or with a params file that lacks the `[bias]` values,
must fail.

## Layout

`layout/input_stage.py` places the devices from their own GDS (`make gds` draws them from
`sizing/input_stage.toml`: Magic for the nmos, cap_cmim, rppd and ptap, the kit's PCell for
one npn13G2 per side) with `layout/place.py`, which reads each device's box and pins (the
metal under each terminal label) and sizes via stacks from the kit's rule deck. No
coordinate of a device or wire is written in the script; spacings are the rule deck's
(Mn.f, 0.6 um, between nets and devices). The P side sits at x < 0 and is mirrored to
x > 0, each side from its own npn, so nx_p and nx_n may differ. Bottom to top: the nmos row
(drains down to OP/ON, sources up to the collector bar, gates joined across the centre as
VG, a ptap at the centre tied to VSS); the npn row, flipped so that the collector bar faces
the nmos, with R1/R2 between it and the centre line and each base bar level with its resistor's top
pin (EXTBlock drawn over each rppd, which Magic leaves out); a band with the emitter stacks
up to TopMetal1 and the cross-coupling, where C1's bottom plate runs on Metal3 to a Metal1
strip over Q2's base bar and R2's top pin, and C2's on Metal4 to Q1's, crossing once at the
centre; the two caps on top.

![input_stage layout](figures/layout_input_stage.png)

The operating-point figures above were rerun on this layout (2140.1 um^2 with the RF wires
below; 1781.1 um^2 before them) with `signoff run signoff/frontend_diff.toml`, 2026-12-23, and
agree with the earlier layout's within 0.1 mV: the bench is a DC operating point, where only the
wiring's resistance plays a part, and it carries the base currents only.

## RF wiring and via arrays

Every RF path of the cell runs on wires 2.5 um wide and changes level through via arrays. A
via array (`Drawing.via_array` in `layout/place.py`) joins two wires with a square pad as wide
as the narrower wire, placed where they overlap, on every metal between them, and fills each
level with n x n cuts. n comes from the kit's rule deck: cut size, space and an enclosure of
0.05 um on every side, and the wider space of 0.29 um once an array has more than 3 rows and
3 columns (V1.b1, Vn.b1). TopVia1 has its own rules (0.42 um cut and space, 0.42 um
TopMetal1 enclosure). A wire too narrow for two cuts per side is refused.

| pad width | Via1 to Via4 | TopVia1 |
|---|---|---|
| 1.30 um | 3 x 3 | 1 x 1 |
| 1.72 um | 3 x 3 | 1 x 1 |
| 1.73 um | 4 x 4 | 1 x 1 |
| 2.10 um | 4 x 4 | 2 x 2 |
| 2.50 um | 5 x 5 | 2 x 2 |

We chose 2.5 um because it is the narrowest half micron at which TopVia1 takes 2 x 2 cuts.
Via1 to Via4 then take 5 x 5, so a level change through 9 ohm cuts costs about 0.4 ohm.
`tests/test_place.py` holds the counts, including 1.72 um, just under the width that takes a
fourth column.

| path | wiring |
|---|---|
| emitter to C1's top plate (EP) | Metal2 riser from the emitter, arrays from Metal2 to TopMetal1 under the cap, TopMetal1 into the plate |
| C1's bottom plate to Q2's base and R2's top pin (BN) | Metal5 tab at the cap's inner corner, arrays down to Metal3, Metal3 across the centre line and down, arrays onto a Metal1 strip 2.5 um high that covers the base bar and R2's top pin |
| C2's bottom plate to Q1's base and R1's top pin (BP) | the same on Metal4 |
| collector to the cascode's source (CP, CN) | a Metal1 pad under the collector bar, a 5 x 5 Via1 array, Metal2 down to a 2.5 um source bar |
| cascode's drain to OP, ON | the drain stripes down to a 2.5 um drain bar that holds the port label |

Two parts of these paths cannot hold an array. Each stripe of the cascode is 0.26 um wide and
takes one column of two Via1, as many as fit. The rppd's head holds a single Via1 of its own,
which is now off the RF path, because the cross-coupling lands on the base strip.

### Series resistance of the RF paths

`extract/path_resistance.py` reads an extracted netlist with resistance, leaves every device
open, forces 1 mA from one end of each path to the other and prints the resistance as
`name = value`. An end is a port or every terminal of one device model on one net (for
example `cap_cmim@bn` is C1's bottom plate), and several nodes of one end are joined, as the
two drain stripes conduct in parallel. The figures below come from two runs on 2026-12-23.

- Before: the layout with one cut per level (the previous `layout/input_stage.py` and
  `layout/place.py`, the same device GDS), built with `make netlists gds` and extracted with
  `signoff extract signoff/frontend_diff.toml input_stage` after `parasitics = "rc"` had been
  set for input_stage. Netlist `build/extracted/input_stage.spice`.
- After: this layout, `make netlists gds extracted` and `signoff run
  signoff/frontend_diff.toml`. Netlist `build/signoff/frontend_diff/netlists/input_stage.spice`,
  which `signoff extract` writes with the same figures.

Both were read with `.venv/bin/python extract/path_resistance.py NETLIST`.

| path | printed as | before (ohm) | after (ohm) |
|---|---|---|---|
| C1's bottom plate to Q2's base | `c1_to_bn_ohm` | 52.55 | 16.88 |
| C2's bottom plate to Q1's base | `c2_to_bp_ohm` | 52.57 | 16.88 |
| the same to the rppd's metal head | 15.06 less | 37.49 | 1.82 |
| EP to C1's top plate | `ep_to_c1_ohm` | 5.97 | 1.87 |
| EP to Q1's emitter | `ep_to_q1_emitter_ohm` | 0 | 0 |
| Q1's collector to M1's source | `q1_collector_to_m1_ohm` | 0.001 | 0.001 |
| M1's drain to OP | `m1_drain_to_op_ohm` | 5.38 | 5.37 |

The N side's emitter, collector and drain paths print the same figures as the P side's.

Note that Magic cannot place an npn13G2's terminals in its resistance network. Its log
(`build/signoff/frontend_diff/cells/input_stage/rc/extract.log`) says, for each HBT:

    Missing gate connection of device at (1447 -140) on net w_1447_n140
    Warning:  Orphaned node "w_1447_n140#" arbitrarily attached to "w_1447_n140.t0"
    Missing terminal connection of device at (1447 -140) on net a_1465_n484
    Warning:  Orphaned node "a_1465_n484#" arbitrarily attached to "a_1465_n484.t1"

so each base lands on the rppd's poly terminal and each collector on the cascode's source
node. The base then sits behind the rppd's head contact, which Magic's `flat.res.ext` gives as
a 15.06 ohm branch that leads nowhere else, so the cap-to-strip figure is the printed one less
15.06 ohm. Before the arrays, Magic wrote the whole net as one resistor and the 37.49 ohm
figure is the same subtraction. The benches therefore see 15 ohm more than the wiring in
series with each base, and no resistance between collector and source. The EP figure is 0
because the EP label lies on the emitter's Metal2. signoff's pex notes the same limit ("Magic
extracts no resistance in the wires to an npn13G2"). The drain figure is set by the cascode's
stripes, which the arrays cannot widen.

The operating-point figures of the same `signoff run`, on the netlist with resistance, agree
with the table above to every printed digit at all five corners, because the bench is a DC
operating point.

### Area

The band grows by two 2.5 um levels and the source and drain bars grow to 2.5 um, so the cell
is taller. The committed size keeps its width, which the caps set, while the Nx 8 size grows
wider because R1 and R2 now sit outside the landings. drc and lvs pass for input_stage at all
three sizes (`signoff run signoff/frontend_diff.toml -D cells=... -D gds=... --only drc,lvs`,
2026-12-23).

| sizing | before (um^2) | after (um^2) |
|---|---|---|
| `sizing/input_stage.toml` | 1781.1 (43.00 x 41.42 um) | 2140.1 (43.00 x 49.77 um) |
| `tests/cases/input_stage_wide.toml` | 1881.8 | 2492.8 (49.10 x 50.77 um) |
| `tests/cases/input_stage_quarter.toml` | 1781.1 | 2140.1 |

### Floating nets on the resistors

The extracted netlist holds two nets that no device terminal reaches, named after a corner
of each rppd (`net_3_6_n10_24` and `net_n4_1_n10_24`), and signoff ties each to ground through
1e15 ohm. Each is the body of an rppd, 0.5 x 10 um of unsalicided p+ poly. Magic keeps that
body as a node of its own, as it keeps a MOS gate, and gives it the body's capacitance (1.31 fF
to VSS), but the rppd is written with only its two terminals and the substrate. The node looks
like a piece at the VB end only because Magic names a net after its lowest left corner. The
cause is neither `bar 0` nor the contact head, and no drawing of ours removes it. Its effect is
small, since it couples about 0.03 fF to a base and 0.03 fF to VB, and the kit's rppd model
has its own terms for the body's area and perimeter (a1, a2, p1, p2 in `resistors_mod.lib`).

## Second size

A size moves the layout: the same scripts draw input_stage at a second size,
`tests/cases/input_stage_wide.toml` (nmos_w_um = 4.0, twice the cascode width, and Nx = 8
on both sides), and at the asymmetric size of the quarter-area faults,
`tests/cases/input_stage_quarter.toml` (nx_p = 4, nx_n = 1). Each builds under `build/`
without touching `cells/` or `build/gds/`, and signoff reads it through the configuration's
`[vars]` (`cells`, `gds`) set with `-D`. The spiral cells keep their committed netlists. Run
once outside CI, 2026-12-23, from the project root after `make .venv/stamp`:

    make netlists gds
    signoff run signoff/frontend_diff.toml --only drc,lvs

    make netlists gds SIZING_input_stage=tests/cases/input_stage_wide.toml SCH=build/wide/xschem CELLS=build/wide/cells GDS=build/wide/gds
    signoff run signoff/frontend_diff.toml -D cells=build/wide/cells -D gds=build/wide/gds --only drc,lvs

    make netlists gds SIZING_input_stage=tests/cases/input_stage_quarter.toml SCH=build/quarter/xschem CELLS=build/quarter/cells GDS=build/quarter/gds
    signoff run signoff/frontend_diff.toml -D cells=build/quarter/cells -D gds=build/quarter/gds --only drc,lvs

Each signoff run prints the same verdict line:

    SIGNOFF PARTIAL frontend_diff (not signed off): 1 passed; open: lvs; not run: lock, pex, lef, spec, rebuilt, goals, faults

drc passes on all three cells. lvs is open only on spiral_la_core, whose `tool:` row in
`signoff/pending` explains why, while input_stage and spiral_la match:

| sizing | input_stage drc | input_stage lvs | input_stage.area_um2 |
|---|---|---|---|
| `sizing/input_stage.toml` (Nx 4/4, nmos w 2 um) | no violation | 8 devices and 7 ports match | 2140.1 |
| `tests/cases/input_stage_wide.toml` (Nx 8/8, nmos w 4 um) | no violation | 8 devices and 7 ports match | 2492.8 |
| `tests/cases/input_stage_quarter.toml` (Nx 4/1) | no violation | 8 devices and 7 ports match | 2140.1 |

The area is the cell's bounding box, which the two 20 x 20 um caps set in width: Nx = 8
widens the npn row past them (49.10 x 50.77 um), while Nx = 1 on one side only narrows
that side's npn inside the caps' width (43.00 x 49.77 um, as at the committed size). As a
check that `-D` really swaps the inputs, the wide netlist against the committed GDS
(`-D cells=build/wide/cells` alone, same date) fails lvs on both npn13G2 (emitters=8 in the
schematic, 4 in the layout) and both nmos (W 4 against 2).
