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

The bench holds the ideal parts: emitters to VSS and outputs to VDD through ideal 1 nH
inductors, VB from a diode-connected npn13G2 of Nx = 4 fed by an ideal PTAT current of
0.26 mA x T/300 K, and VG from an ideal 1.05 V source. VG = 1.05 V is the highest gate bias
that stays below the lowest supply (1.08 V), which gives the HBT the largest VCE = VG - VGS
that a fixed gate source can give at every corner.

Figures from `signoff sim signoff/frontend_diff.toml input_op --corner NAME` on the extracted
input_stage, run 2026-12-22:

| corner | vce_min_v | vgs_min_v | ic_ma |
|---|---|---|---|
| tt | 0.185 | 0.865 | 0.240 |
| slow_hot | 0.112 | 0.938 | 0.263 |
| fast_cold | 0.258 | 0.792 | 0.195 |
| slow_cold | 0.154 | 0.896 | 0.186 |
| fast_hot | 0.203 | 0.847 | 0.321 |

The project's row `input_vce` (vce_min_v >= 0.25 V) holds only at fast_cold; it is listed
in `signoff/pending` with its worst figure, 0.112 V at slow_hot. Cause: the cascode VGS is
0.79 to 0.94 V, not the 0.75 V that the plan assumed, and a fixed VG cannot rise above
1.08 V. The attempts still open: a wider cascode (lower current density, lower VGS, at the
cost of fT, which the characterisation of step 2 tabulates against VGS), and the replica gate
bias of the constant-gm reference (DR1, DR2), which lets VG follow VGS over the corners.

The bench's VGS was compared with a second simulation, a lone sg13_lv_nmos at the same
drain current, VDS and source voltage (`tests/test_input_op.py`): 0.8651 V both, at tt.
