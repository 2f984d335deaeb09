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

Figures from `signoff run signoff/frontend_diff.toml --only lvs,pex,spec` on the extracted
input_stage, run 2026-12-22 (vbc_max_v is the higher base-collector voltage of the two HBTs;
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
