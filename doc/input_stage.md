# input_stage: first-cut sizes

The common-base cascode input stage with capacitive cross-coupling of *Two 24 GHz Receiver
Front-ends in 130-nm CMOS using SOP Technology*, Section II-A (Fig. 3a), ported to SG13G2.
Schematic `xschem/input_stage.sch` (netlist `cells/input_stage.spice`), sizes
`sizing/input_stage.toml`, layout `layout/input_stage.py`. Pins `EP EN OP ON VB VG VSS`.

## Sizes and where they come from

| device | size | reason |
|---|---|---|
| Q1, Q2 npn13G2 (common base) | Nx = 4 | DR10: Ic about 0.26 mA per side gives gm about 10 mS, the 2 gm = 1/50 ohm match with cross-coupling; Nx divisible by 4 for the quarter-area faults |
| C1, C2 cap_cmim (emitter to opposite base) | 20 x 20 um | large against the HBT's input capacitance, so the base swings opposite to the emitter (about 0.6 pF at the kit's 1.5 fF/um^2; first cut, not yet simulated at 24 GHz) |
| R1, R2 rppd (VB to each base) | w 0.5 um, l 10 um | 20 squares, several kohm, large against the 100 ohm order of the base's RF impedance so the bias does not load the base |
| M1, M2 sg13_lv_nmos (common-gate cascode) | w 2 um, l 0.13 um, ng 2 | small width for a high current density (about 0.1 mA/um), which keeps the cascode's fT up (DR3) |

## Operating point (bench `benches/input_op.sp`)

The bench holds the ideal parts, and they stay in the bench, never in the cell: emitters to
VSS and outputs to VDD through ideal 1 nH inductors, VB from a diode-connected npn13G2 of
Nx = 4 fed by an ideal PTAT current of 0.26 mA x T/300 K, and VG from an ideal 1.05 V
source. They stand in for the emitter coils, the loads and the bias reference with its
replicas, which are not built yet. VG = 1.05 V is the highest gate bias that stays below the
lowest supply (1.08 V), which gives the HBT the largest VCE = VG - VGS that a fixed gate
source can give at every corner.

Figures from `signoff run signoff/frontend_diff.toml` on the extracted input_stage, run
2026-12-22 (vbc_max_v is the higher base-collector voltage of the two HBTs;
above 0 V the collector junction is forward-biased):

| corner | vce_min_v | vbc_max_v | vgs_min_v | ic_ma |
|---|---|---|---|---|
| tt | 0.185 | 0.591 | 0.865 | 0.240 |
| slow_hot | 0.112 | 0.576 | 0.938 | 0.263 |
| fast_cold | 0.258 | 0.575 | 0.792 | 0.195 |
| slow_cold | 0.154 | 0.690 | 0.896 | 0.186 |
| fast_hot | 0.203 | 0.470 | 0.847 | 0.321 |

The project's rows `input_vce` (vce_min_v >= 0.25 V) and `input_vbc` (vbc_max_v <= 0 V,
DR20) hold the stage out of saturation. `input_vce` holds only at fast_cold and `input_vbc`
at no corner: the HBT is saturated, its collector junction forward-biased by 0.47 to 0.69 V.
Both are listed in `signoff/pending` with their worst figures (0.112 V at slow_hot,
+0.690 V at slow_cold). Cause: the stacked cascode's VGS is 0.79 to 0.94 V, not the 0.75 V
that the first plan assumed, and a fixed VG cannot rise above 1.08 V. A wider cascode does
not mend it: in the input-stage headroom study (schematic level, ideal coils and bias) a
16 um stacked cascode still reached +0.45 V VBC at slow_cold. The cascode is to be
AC-coupled instead (DR11), which is the next version of this cell.

Second simulations (`tests/test_input_op.py`, tt, schematic netlist): the bench's VGS
against a lone sg13_lv_nmos at the same drain current, VDS and source voltage (0.8651 V
both); its VBC against a lone npn13G2 of the same Nx at the bench's collector current and
VCE (VBE - VCE, within 20 mV); and the picking of the worse side with one HBT at a quarter
of the other's area, in both orders.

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
the nmos, with R1/R2 beside the centre line and each base bar level with its resistor's top
pin (EXTBlock drawn over each rppd, which Magic leaves out); a band with the emitter stacks
up to TopMetal1 and the cross-coupling, where C1's bottom plate runs to R2 on Metal3 and
C2's to R1 on Metal4, crossing once at the centre; the two caps on top.

The operating-point figures above were rerun on this layout (1781.1 um^2; the earlier one,
drawn from literal coordinates, was 2130.1 um^2) with `signoff run
signoff/frontend_diff.toml`, 2026-12-22, and agree with the earlier layout's to every printed
digit: the bench is a DC operating point, where the wiring capacitance plays no part.

## Second size

A size moves the layout: the same scripts draw input_stage at a second size,
`tests/cases/input_stage_wide.toml` (nmos_w_um = 4.0, twice the cascode width, and Nx = 8
on both sides), and at the asymmetric size of the quarter-area faults,
`tests/cases/input_stage_quarter.toml` (nx_p = 4, nx_n = 1). Each builds under `build/`
without touching `cells/` or `build/gds/`, and signoff reads it through the configuration's
`[vars]` (`cells`, `gds`) set with `-D`. Run once outside CI, 2026-12-22, from the
project root after `make .venv/stamp` and `mkdir -p ~/.xschem`:

    make netlists gds
    signoff run signoff/frontend_diff.toml --only drc,lvs

    make -f xschem/Makefile netlists SIZING=tests/cases/input_stage_wide.toml SCH=build/wide/xschem CELLS=build/wide/cells
    make -f layout/Makefile gds SIZING=tests/cases/input_stage_wide.toml GDS=build/wide/gds
    signoff run signoff/frontend_diff.toml -D cells=build/wide/cells -D gds=build/wide/gds --only drc,lvs

    make -f xschem/Makefile netlists SIZING=tests/cases/input_stage_quarter.toml SCH=build/quarter/xschem CELLS=build/quarter/cells
    make -f layout/Makefile gds SIZING=tests/cases/input_stage_quarter.toml GDS=build/quarter/gds
    signoff run signoff/frontend_diff.toml -D cells=build/quarter/cells -D gds=build/quarter/gds --only drc,lvs

| sizing | drc | lvs | input_stage.area_um2 | verdict line |
|---|---|---|---|---|
| `sizing/input_stage.toml` (Nx 4/4, nmos w 2 um) | PASS | PASS | 1781.1 | SIGNOFF PARTIAL frontend_diff (not signed off): 2 passed; not run: lock, pex, lef, spec, rebuilt, goals, faults |
| `tests/cases/input_stage_wide.toml` (Nx 8/8, nmos w 4 um) | PASS | PASS | 1881.8 | the same |
| `tests/cases/input_stage_quarter.toml` (Nx 4/1) | PASS | PASS | 1781.1 | the same |

The area is the cell's bounding box, which the two 20 x 20 um caps set in width: Nx = 8
widens the npn row past them (44.36 x 42.42 um), while Nx = 1 on one side only narrows
that side's npn inside the caps' width (43.00 x 41.42 um, as at the committed size). As a
check that `-D` really swaps the inputs, the wide netlist against the committed GDS
(`-D cells=build/wide/cells` alone) fails lvs on both npn13G2 (8 emitters against 4) and
both nmos (W 4 against 2).
