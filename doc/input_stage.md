# input_stage

The common-base input stage with capacitive cross-coupling of *Two 24 GHz Receiver Front-ends
in 130-nm CMOS using SOP Technology*, Section II-A (Fig. 3a), ported to SG13G2 with its cascode
folded. A common-base npn13G2 pair takes RF into its emitters, each emitter returns to VSS
through the centre-tapped coil Ld, C9 across the emitters tunes that node into the band, and C1
crosses from each emitter to the opposite base, so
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
2026-12-23 (about two minutes on one core) gave:

| element | size | reason |
|---|---|---|
| Q1, Q2 | Nx 4, Ic 0.296 mA at tt | gm 10.0 mS = 1 / (2 x 50 ohm) from the table at tt, VCE 1.2 V; Nx 4 is the least that the quarter-area faults divide (1.16 mA/um^2, fT 78 GHz) |
| C1, C2 | 16.19 x 16.19 um (395 fF) | puts 95 % of the opposite emitter's swing on the base (C_pi + C_mu 20.8 fF) |
| R1, R2 | rppd 0.5 x 10 um | 5.2 kohm at tt, far above the base's RF impedance; its base-current drop is in the bias |
| M1, M2 | w 6.49 um, 6 fingers, 1.0 mA at tt | the widest with fT >= 48 GHz at all 27 conditions, 1 % inside that limit |
| C7, C8 | 20.98 x 20.98 um | 663 fF each, 5 ohm together at 24 GHz |
| Lfc, Lfs | w 4, s 3, d 130 um, two turns, 1301 pH differential each | the largest tank Rp at slow_hot among the drawable coils with SRF >= 1.25 x 24 GHz: 1230 ohm a side |
| C3, C4 (Cc) | 14.82 x 14.82 um (332 fF) | 10 % of the lesser of the cascode's 1 / (gm + gmb) (200 ohm) and Lfs's reactance (247 ohm a side) |
| C5 | 3.31 x 3.31 um | tunes the fold node to 24 GHz at tt (greatest gain) |
| La | w 8, s 3, d 100 um, two turns, 863 pH differential | the largest tank Rp at slow_hot: 1786 ohm a side |
| C6 | 2.07 x 2.07 um | tunes the load to 24 GHz at tt |
| Ld | w 6, s 3, d 65 um, two turns, 535 pH differential | with C9, the lowest S11 over 22 to 26 GHz at tt (-19.3 dB) among coils with SRF >= 2.5 x 24 GHz |
| C9 | 4.91 x 4.91 um (36.9 fF across EP-EN) | brings the emitter node's resonance into the band, which Ld's self-resonance rule keeps above it |

The figure that sizes each tank is its parallel resistance at 24 GHz with the coils' own
capacitance and losses in it, at slow_hot's metal and temperature. Larger coils give more Rp
until their self-resonance reaches the rule, so the search ends on the largest coil whose
resonance with the node's own capacitance (HBT collector, cascode source at 24 GHz) still
needs some added capacitance, and C5 or C6 supplies it. The emitter node works the other way
round: Ld's 2.5 x rule keeps it small, so its resonance with the pair sits above the band, and
C9 brings it down. A first sizing without C9 (C1 grown instead, up to 48.6 um) missed
`input_s11` by up to 0.6 dB at the corners; C9 took the worst to -15.2 dB.

Every coil is a centre-tapped `inductor3` with its tap on VDD or VSS, and its subcircuit now
carries its own capacitance (`doc/inductors.md`), so ngspice and DIBAS see the same coil.

### Options ranked, and what was refused

Each option is sized as above, refused if it breaks a rule at any condition (fT >= 48 GHz
everywhere; VBC <= 0 V and VDS - VDSsat >= 0.1 V at slow_cold and slow_hot), and ranked by
the predicted NF at slow_hot:

| option | NF at slow_hot (dB) | gain at slow_hot (dB) | outcome |
|---|---|---|---|
| NMOS fold, cascode 0.3 mA | 8.13 | 4.4 | ranked |
| NMOS fold, 0.5 mA | 6.65 | 7.8 | ranked |
| NMOS fold, 0.7 mA | 6.23 | 8.8 | ranked |
| NMOS fold, 1.0 mA | 6.01 | 9.4 | chosen |
| NMOS fold, 1.5 mA | 6.03 | 10.1 | ranked |
| NMOS fold, 2.0 mA | | | refused: fT 48.0 GHz at ss_125_1v08 once the coils were chosen |
| PMOS fold, 0.3 to 2.0 mA | 5.19 to 6.42 if built | 8.0 to 10.9 | refused: the pmos reaches at most 31.6 GHz fT at slow_hot at any width |

The PMOS fold needs one fold coil a side where the NMOS fold puts Lfc and Lfs in parallel, so
its tank holds twice the Rp with the same coils, and DIBAS predicts it 0.5 to 0.8 dB better
at slow_hot. It cannot meet the cascode's fT rule: sg13_lv_pmos peaks at 42.8 GHz at tt and
31.7 GHz at slow_hot (`doc/characterisation.md`).

### The noise figure at slow_hot: first attempt

The specification's 5.5 dB is the LNA's, at the second stage's output. The second stage adds
(F2 - 1) / G1 by Friis. We leave it 0.5 dB: with the input stage's available gain near 10 dB at
slow_hot that allows the second stage an NF of about 6.8 dB. So the input stage's own row
`input_nf` is 5.0 dB.

The chosen stage reads 6.34 dB at slow_hot in ngspice (6.01 dB predicted), 1.3 dB over its
share, so `input_nf` stands listed. DIBAS's breakdown of the stage's own noise at slow_hot:
the input HBTs 37 %, La 22 %, Lfc and Lfs 20 %, the cascodes' drain noise 17 %, Ld 4 %. What
limits it is the cascode: the fT rule holds it at a gm/ID near 3 (VGS about 1.05 V at
slow_hot), so its 1 / (gm + gmb) of about 200 ohm a side shares the signal with fold tanks of
1.2 kohm a side, which is what the largest drawable coil pair gives; the stage's gain is then
only 8.7 dB at slow_hot, and La's and the fold coils' noise weigh in against it.

What DIBAS tried: the cascode's current from 0.3 to 2 mA with its width at the fT limit, the
fold and load coils over w 4 to 14 um, s 2 and 3 um, d 30 to 150 um, the fold, load and
emitter tuning caps, and the PMOS fold. This is the first of the three recorded attempts that
a row out of reach needs. Two levers were looked at with `dibas predict` only, on the chosen
sizes: a PTAT bias (I x T / 300.15 K instead of the rppd law) gives 5.81 dB, 0.2 dB better;
the stand-in's resistance (1, 2 or 5 kohm) moves the gain and not the NF, as it should for a
noiseless load. The levers left for the next attempts are the bias law, a smaller gain spread,
and the cascode's fT rule itself, which the PMOS fold and a wider NMOS would both need
relaxed.

## Bias

The benches bias the stage ideally until the reference cell exists, but on the reference's
law from the start: a delta-VBE voltage (VT ln 8) across the kit's rppd sets the reference
current, so every mirrored current scales with T / R(corner, T) (DR25). Ideal current-
controlled sources copy it into a diode npn13G2 (Nx `ref_nx`) for VB, fed `ref_ma` at tt,
27 C, and into a diode-connected sg13_lv_nmos (one finger of the cascode) for VG. DIBAS solves
the same bias from the tables: VB from the diode, each side's current from VB less the base
current's drop across R1 and the emitter coil's, VG from the replica and each cascode's
current at that VG and its own VDS.

Note that VG sits at 1.02 V at slow_hot, 60 mV under the supply, because the fT rule holds the
cascode near VGS 1.02 V there: the real reference's current source into the replica will need
a way round that (the reference cell, not built).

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
| tt | -18.23 | 3.77 | 12.15 | 1.199 | -0.420 | 0.717 |
| slow_hot | -16.24 | 6.34 | 8.78 | 1.078 | -0.390 | 0.393 |
| slow_cold | -17.12 | 3.51 | 11.52 | 1.079 | -0.235 | 0.692 |
| fast_cold | -15.24 | 2.49 | 13.77 | 1.320 | -0.482 | 0.920 |
| fast_hot | -15.88 | 4.25 | 12.47 | 1.319 | -0.638 | 0.650 |

Every row but `input_nf` holds at every corner on the schematic; `input_nf` misses at
slow_hot as above and stands in `signoff/pending`, and every row stays open there until the
layout is drawn and extracted.

## Prediction against ngspice

`input_prove`, same run (gain and NF at 24 GHz; "old way" is the tt table at the corner's
temperature and supply, ideal coils of Q 25 with 20 fF per nH, PTAT bias):

| corner | gain DIBAS / ngspice (dB) | NF DIBAS / ngspice (dB) | bias error (%) | gain error, old way (dB) | NF error, old way (dB) | bias error, old way (%) |
|---|---|---|---|---|---|---|
| tt | 12.9 / 12.2 | 3.48 / 3.77 | 1.3 | 13.6 | 4.35 | 1.3 |
| slow_hot | 9.38 / 8.78 | 6.01 / 6.34 | 2.0 | 10.8 | 3.23 | 21.4 |
| slow_cold | 12.2 / 11.5 | 3.26 / 3.51 | 1.2 | 13.0 | 3.60 | 14.0 |
| fast_cold | 14.8 / 13.8 | 2.21 / 2.49 | 0.9 | 15.1 | 4.58 | 10.9 |
| fast_hot | 13.5 / 12.5 | 3.84 / 4.25 | 1.7 | 14.4 | 5.26 | 12.5 |

All three prediction rows hold at every corner (at most 1.03 dB, 0.41 dB and 1.95 %). DIBAS
reads the gain 0.6 to 1.0 dB high and the NF 0.25 to 0.41 dB low everywhere, the same sign at
every corner, which points at something the nodal model leaves out (the MOS's
non-quasi-static cross terms are only quasi-static there) rather than at a table. The old
way misses by 11 to 15 dB in gain: its coils have no self-capacitance to speak of, so the
tanks it tunes resonate far from where the drawn coils do.

## Quarter-area faults, predicted (DR4)

S11 worst over the band from `dibas predict` with Q1 at Nx 1, and with both at Nx 1, the bias
unchanged (the diode is fed `ref_ma` whatever the pair's Nx), same sizes, 2026-12-23:

| corner | design (dB) | Q1 at Nx 1 (dB) | both at Nx 1 (dB) |
|---|---|---|---|
| tt | -19.28 | -10.15 | -4.31 |
| slow_hot | -15.52 | -9.79 | -4.49 |
| fast_cold | -15.64 | -10.12 | -4.20 |
| slow_cold | -16.52 | -10.05 | -4.22 |
| fast_hot | -16.53 | -10.13 | -4.34 |

The pair fault would be caught by `s11` at every corner with 5.5 dB to spare. The one-sided
fault sits at the limit: -9.79 dB at slow_hot would be caught, but -10.05 to -10.15 dB at the
other four corners would pass, as DR4 warned (the untouched side still matches). So
`hbt_quarter_area` is expected to be caught at slow_hot only, on the schematic; the faults
themselves are not built yet, and the expectation is to be held against the extracted stage.

## Crossings

`make crossings` runs `input_op` and `input_sp` at the crossings that the five corners do not
hold, outside CI, into `doc/crossings.md` (run 2026-12-23 on the sizes above). Every figure
passes at all seven: the least VDS margin is 0.29 V with bcs resistors and ss MOS at 125 C and
1.08 V, where the law pushes the cascode to 1.43 mA, and S11 is -15.9 dB at worst (fast and
hot at 1.08 V). With wcs passives and ff transistors at 125 C ngspice reports that the HBT's
temperature limiting function received NaN during gmin stepping, and then converges; the
runner reads ngspice's error stream on its own and passes only that message and the stepping
notes.

## RF devices and LVS

M1 and M2 carry rfmode=1 through their own format attributes. signoff's LVS passes with it on
the old layout (its netgen reduction does not compare rfmode), but the kit's KLayout deck
compares it and fails on a plain MOS drawn for an rfmode=1 device, so the layout must draw the
cascodes as RF MOS.
