# input_stage

The common-base input stage with capacitive cross-coupling of *Two 24 GHz Receiver Front-ends
in 130-nm CMOS using SOP Technology*, Section II-A (Fig. 3a), ported to SG13G2 with its cascode
folded. A common-base npn13G2 pair takes RF into its emitters, each emitter returns to VSS
through the centre-tapped coil Ld, and C1 crosses from each emitter to the opposite base, so
the base swings against the emitter and the input conductance is about 2 gm a side. Each
collector is fed from VDD through the centre-tapped Lfc, and Cc carries the signal current to
the source of a common-gate sg13_lv_nmos (rfmode=1) that returns to VSS through Lfs. The
cascodes' drains drive La to VDD. The HBT keeps VCE near VDD at every corner, which a cascode
stacked on the collector could not (DR11).

Schematic `xschem/input_stage.sch` (netlist `cells/input_stage.spice`), sizes
`sizing/input_stage.toml`, written by `dibas size --stage input`. The layout is not drawn yet.

![input_stage schematic](figures/input_stage_schematic.png)

(picture drawn by `python xschem/figure.py xschem/input_stage.sch
doc/figures/input_stage_schematic.png`, 2026-12-23)

| port | role |
|---|---|
| EP, EN | RF inputs (the HBTs' emitters) |
| OP, ON | outputs (the cascodes' drains), into the second stage |
| VB | base bias, from the reference's diode npn13G2 |
| VG | cascode gate, from the reference's diode-connected sg13_lv_nmos replica |
| VDD, VSS | supply; Lfc's and La's taps are on VDD, Ld's and Lfs's on VSS |

## How DIBAS sizes it

`dibas size --stage input` reads the device tables (`tables/`) and the coil model
(`dibas/coils/`) and nothing else. Each choice is printed with its reason; the run of
2026-12-23 (about four minutes on one core) gave:

| element | size | reason |
|---|---|---|
| Q1, Q2 | Nx 4, Ic 0.296 mA at tt | gm 10.0 mS = 1 / (2 x 50 ohm) from the table at tt, VCE 1.2 V; Nx 4 is the least that the quarter-area faults divide (1.16 mA/um^2, fT 78 GHz) |
| C1, C2 | 48.58 x 48.58 um | at least 16.19 um (95 % of the opposite emitter's swing on the base), then grown with Ld for the lowest S11 |
| R1, R2 | rppd 0.5 x 10 um | 5.2 kohm at tt, far above the base's RF impedance; its base-current drop is in the bias |
| M1, M2 | w 6.49 um, 6 fingers, 1.0 mA at tt | the widest with fT >= 48 GHz at all 27 conditions, 1 % inside that limit |
| C7, C8 | 20.98 x 20.98 um | 663 fF each, 5 ohm together at 24 GHz |
| Lfc, Lfs | w 4, s 3, d 130 um, two turns, 1301 pH differential each | the largest tank Rp at slow_hot among the drawable coils with SRF >= 1.25 x 24 GHz: 1230 ohm a side |
| C3, C4 (Cc) | 14.82 x 14.82 um (332 fF) | 10 % of the lesser of the cascode's 1 / (gm + gmb) (200 ohm) and Lfs's reactance (247 ohm a side) |
| C5 | 3.32 x 3.32 um | tunes the fold node to 24 GHz at tt (greatest gain) |
| La | w 8, s 3, d 100 um, two turns, 863 pH differential | the largest tank Rp at slow_hot: 1786 ohm a side |
| C6 | 2.07 x 2.07 um | tunes the load to 24 GHz at tt |
| Ld | w 4, s 3, d 65 um, two turns, 557 pH differential | the lowest S11 over 22 to 26 GHz at tt among coils with SRF >= 2.5 x 24 GHz |

The figure that sizes each tank is its parallel resistance at 24 GHz with the coils' own
capacitance and losses in it, at slow_hot's metal and temperature. Larger coils give more Rp
until their self-resonance reaches the rule, so the search ends on the largest coil whose
resonance with the node's own capacitance (HBT collector, cascode source at 24 GHz) still
needs some added capacitance, and C5 or C6 supplies it.

Every coil is a centre-tapped `inductor3` with its tap on VDD or VSS, and its subcircuit now
carries its own capacitance (`doc/inductors.md`), so ngspice and DIBAS see the same coil.

### Options ranked, and what was refused

Each option is sized as above, refused if it breaks a rule at any condition (fT >= 48 GHz
everywhere; VBC <= 0 V and VDS - VDSsat >= 0.1 V at slow_cold and slow_hot), and ranked by
the predicted NF at slow_hot:

| option | NF at slow_hot (dB) | gain at slow_hot (dB) | outcome |
|---|---|---|---|
| NMOS fold, cascode 0.3 mA | 8.30 | 4.5 | ranked |
| NMOS fold, 0.5 mA | 6.96 | 7.8 | ranked |
| NMOS fold, 0.7 mA | 6.60 | 8.8 | ranked |
| NMOS fold, 1.0 mA | 6.43 | 9.3 | chosen |
| NMOS fold, 1.5 mA | 6.46 | 10.0 | ranked |
| NMOS fold, 2.0 mA | | | refused: fT 48.0 GHz at ss_125_1v08 once the coils were chosen |
| PMOS fold, 0.3 to 2.0 mA | 5.67 to 6.65 if built | 8.2 to 10.9 | refused: the pmos reaches at most 31.6 GHz fT at slow_hot at any width |

The PMOS fold needs one fold coil a side where the NMOS fold puts Lfc and Lfs in parallel, so
its tank holds twice the Rp with the same coils, and DIBAS predicts it 0.7 dB better at
slow_hot. It cannot meet the cascode's fT rule: sg13_lv_pmos peaks at 42.8 GHz at tt and
31.7 GHz at slow_hot (`doc/characterisation.md`).

### The noise figure at slow_hot: first attempt

The specification's 5.5 dB is the LNA's, at the second stage's output. The second stage adds
(F2 - 1) / G1 by Friis. We leave it 0.5 dB: with the input stage's available gain near 10 dB at
slow_hot that allows the second stage an NF of about 6.8 dB. So the input stage's own row
`input_nf` is 5.0 dB.

The chosen stage reads 6.73 dB at slow_hot in ngspice (6.43 dB predicted), 1.7 dB over its
share, so `input_nf` stands listed. DIBAS's breakdown of the stage's own noise at slow_hot:
the input HBTs 42 %, La 20 %, Lfc and Lfs 19 %, the cascodes' drain noise 15 %, Ld 4 %. What
limits it is the cascode: the fT rule holds it at a gm/ID near 3 (VGS about 1.05 V at
slow_hot), so its 1 / (gm + gmb) of about 200 ohm a side shares the signal with fold tanks of
1.2 kohm a side, which is what the largest drawable coil pair gives; the stage's gain is then
only 8.7 dB at slow_hot, and La's and the fold coils' noise weigh in against it.

What DIBAS tried: the cascode's current from 0.3 to 2 mA with its width at the fT limit, the
fold and load coils over w 4 to 14 um, s 2 and 3 um, d 30 to 150 um, the fold and load tuning
caps, Ld with C1 up to three times its least size, and the PMOS fold. This is the first of the
three recorded attempts that a row out of reach needs; the levers left are the bias law (a
PTAT reference instead of delta-VBE over rppd) and a smaller gain spread, and the cascode's fT
rule itself, which the PMOS fold and a wider NMOS would both need relaxed.

## Bias

The benches bias the stage ideally until the reference cell exists, but on the reference's
law from the start: a delta-VBE voltage (VT ln 8) across the kit's rppd sets the reference
current, so every mirrored current scales with T / R(corner, T) (DR25). Ideal current-
controlled sources copy it into a diode npn13G2 (Nx `ref_nx`) for VB, fed `ref_ma` at tt,
27 C, and into a diode-connected sg13_lv_nmos (one finger of the cascode) for VG. DIBAS solves
the same bias from the tables: VB from the diode, each side's current from VB less the base
current's drop across R1 and the emitter coil's, VG from the replica and each cascode's
current at that VG and its own VDS.

Note that VG sits at 1.05 V at slow_hot, 30 mV under the supply: the real reference's current
source into the replica will need a way round that (the reference cell, not built).

## Benches and rows

| bench | prints |
|---|---|
| `benches/input_op.sp` | `vce_min_v`, `vbc_max_v`, `vgs_min_v`, `vds_margin_min_v` (VDSsat as 2 / (gm/ID) of each cascode), `ic_p_ma`, `ic_n_ma`, `id_casc_ma` |
| `benches/input_sp.sp` | `s11_max_db` (differential-mode, 22 to 26 GHz), `s11_24_db`, `gain_db` (OP - ON over the source EMF at 24 GHz) |
| `benches/input_noise.sp` | `nf_db` (24 GHz), `nf_max_db` (22 to 26 GHz), both referred to a 290 K source |
| `benches/input_prove.py` | DIBAS's prediction against the three benches: `gain_error_db`, `nf_error_db`, `bias_error_pct`, and the same for the old scripts' way (`*_typical`) |

Every bench loads each output with the same stand-in for the second stage's input, 1 kohm in
parallel with 40 fF a side, noiseless, as DIBAS does. It stands for a common-emitter npn13G2
pair near 1.5 mA with a 0.6 nH emitter coil: the real part of its input is about
omega_T Le (1 kohm at 270 GHz), and Cmu's Miller share and the interstage cap's plate give
the 40 fF.

The noise bench refers F to 290 K, F = 1 + (F_sim - 1) T / 290 (DR12). A matched 6.02 dB
pad in place of the cell reads 6.13 dB at 27 C and 7.09 dB at 125 C, and bare wires read 0 dB
(`tests/test_input_benches.py`).

Figures from `signoff run signoff/frontend_diff.toml --only spec` on the schematic,
2026-12-23:

| corner | s11_max_db | nf_db | gain_db | vce_min_v | vbc_max_v | vds_margin_min_v |
|---|---|---|---|---|---|---|
| tt | -9.76 | 4.18 | 12.09 | | | |
| slow_hot | -9.90 | 6.73 | 8.71 | 1.078 | | 0.393 |
| slow_cold | | 3.89 | 11.51 | | -0.235 | |
| fast_cold | -9.38 | 2.83 | 13.70 | | | |
| fast_hot | -9.95 | 4.67 | 12.43 | | | |

(Each row's worst corner is filled; `build/signoff/frontend_diff/spec/values.csv` holds every
figure.) `input_vce`, `input_vbc` and `input_vds_margin` hold at every corner. `input_s11`
misses by 0.05 to 0.6 dB: the emitter node resonates above the band, since Ld is held to its
2.5 x self-resonance rule, and DIBAS reads S11 0.2 to 0.7 dB better than ngspice. `input_nf`
misses at slow_hot as above. Both stand in `signoff/pending`.

## Prediction against ngspice

`input_prove`, same run (gain and NF at 24 GHz; "old way" is the tt table at the corner's
temperature and supply, ideal coils of Q 25 with 20 fF per nH, PTAT bias):

| corner | gain DIBAS / ngspice (dB) | NF DIBAS / ngspice (dB) | bias error (%) | gain error, old way (dB) | NF error, old way (dB) | bias error, old way (%) |
|---|---|---|---|---|---|---|
| tt | 12.85 / 12.09 | 3.91 / 4.18 | 1.5 | 13.7 | 4.28 | 1.5 |
| slow_hot | 9.33 / 8.71 | 6.43 / 6.73 | 2.3 | 11.0 | 3.18 | 21.9 |
| slow_cold | 12.16 / 11.51 | 3.67 / 3.89 | 1.4 | 13.2 | 3.54 | 14.3 |
| fast_cold | 14.74 / 13.70 | 2.57 / 2.83 | 0.9 | 15.3 | 4.56 | 11.0 |
| fast_hot | 13.41 / 12.43 | 4.30 / 4.67 | 2.0 | 14.5 | 5.18 | 12.5 |

All three prediction rows hold at every corner (at most 1.04 dB, 0.37 dB and 2.3 %). The old
way misses by 11 to 15 dB in gain: its coils have no self-capacitance to speak of, so the
tanks it tunes resonate far from where the drawn coils do.

## Quarter-area faults, predicted (DR4)

S11 worst over the band from `dibas predict` with Q1 at Nx 1, and with both at Nx 1, the bias
unchanged (the diode is fed `ref_ma` whatever the pair's Nx), same sizes, 2026-12-23:

| corner | design (dB) | Q1 at Nx 1 (dB) | both at Nx 1 (dB) |
|---|---|---|---|
| tt | -10.10 | -6.28 | -2.82 |
| slow_hot | -10.42 | -6.09 | -2.92 |
| fast_cold | -9.58 | -6.46 | -2.80 |
| slow_cold | -10.33 | -6.05 | -2.66 |
| fast_hot | -9.85 | -6.52 | -2.95 |

Both faults would be caught by `s11` at every corner, with 3.6 dB of margin or more. The faults
themselves are not built yet.

## Crossings

`make crossings` runs `input_op` and `input_sp` at the crossings that the five corners do not
hold, outside CI, into `doc/crossings.md` (run 2026-12-23 on the sizes above). The headroom
rows hold at all seven: the least VDS margin is 0.29 V with bcs resistors and ss MOS at
125 C and 1.08 V, where the law pushes the cascode to 1.43 mA. `input_s11` misses at five of
seven, worst -9.16 dB with wcs passives and ff transistors at -40 C, the same shortfall as at
the corners (the emitter tank, above); it stands with `input_s11` in `signoff/pending`.

## RF devices and LVS

M1 and M2 carry rfmode=1 through their own format attributes. signoff's LVS passes with it on
the old layout (its netgen reduction does not compare rfmode), but the kit's KLayout deck
compares it and fails on a plain MOS drawn for an rfmode=1 device, so the layout must draw the
cascodes as RF MOS.
