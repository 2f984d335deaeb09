# Device characterisation

DIBAS sizes from device tables, not from one typical table. `dibas characterise` runs
ngspice 45 on the kit's models at 27 conditions and writes `tables/`: npn13G2 by collector
current density, sg13_lv_nmos and sg13_lv_pmos by VGS and VDS (gm/ID, fT, the capacitances,
gate resistance and drain noise that a small-signal model of each needs), sg13_lv_nmos as a
switch, and the passives. Every figure on this page comes from the committed tables, made by
the runs below.

## The run

    make tables          # dibas characterise --conditions all --jobs $(nproc)
    dibas characterise --conditions all --devices nmos pmos --jobs 2   # only the MOS tables
    make figures         # dibas figures --out doc/figures, from the committed tables
    dibas findings       # the DR3 and DR10 answers below, from the committed tables

Committed runs:

| tables | command | date | machine | time |
|---|---|---|---|---|
| `hbt/`, `hbt_ft_peak.csv`, `nmos_switch/`, `passives/` | `make tables` | 2026-12-22 | 8 cores, 8 workers | 78.1 s wall (8.1 core-minutes of user time) for all 27 conditions |
| `nmos/`, `pmos/` | `dibas characterise --conditions all --devices nmos pmos --jobs 2` | 2026-12-23 | 2 cores of 8, shared with other jobs (load average 4 to 8) | 429.2 s wall for both tables at 27 conditions |

The first run made 1116 ngspice runs for npn13G2 (per condition and Nx, one VBE sweep and 20
small-signal decks of five bias points each) and 27 each for the switch table and the
passives. The second made 270 for each MOS table (decks of 25 bias points, because an ac
solve grows faster than the device count: 245 points in one deck took 48 s at tt, in decks of
25 about 8 s). An earlier run of the same code with the switch table added (`dibas
characterise --conditions all --devices nmos pmos nmos_switch --jobs 2`, 2026-12-23) gave the
committed switch values to the printed digits, so those files were kept. In it, on a machine
still idle, the nmos and the pmos table each took 7.4 to 10.3 s a condition (the nine tt
conditions), against about 7 s for the nmos table before it carried the capacitances, gate
resistance and noise. With other jobs on the machine the same runs took 9 to 22 s. One thread a run, one run folder a condition
and device under `build/characterise/`, seed 1, DC iteration limits by count
(`dibas/spice.py`). CI reruns the nine tt conditions of every table (`tests/test_tables_fresh.py`,
2 workers, a line printed per condition with each table's time) and compares them with the
committed files. It took 105 s on 2 cores on 2026-12-23 before the pmos table and the new
columns, and 141 s after (`pytest tests/test_tables_fresh.py`, 2 cores, load average 2 to 3,
2026-12-23).

A condition is a process (MOS tt/ss/ff taken with HBT, resistor and capacitor typ/wcs/bcs),
a temperature (-40, 27, 125 C) and a supply (1.08, 1.2, 1.32 V); its name reads
`ss_125_1v08`. The specification's corners are five of them (`dibas/kit.py`): tt =
tt_27_1v20, slow_hot = ss_125_1v08, fast_cold = ff_m40_1v32, slow_cold = ss_m40_1v08,
fast_hot = ff_125_1v32.

## The tables

One CSV a device and condition, `tables/DEVICE/CONDITION.csv`, each led by comment lines that
name what it holds, its generator and the command. How each column is measured is in the
generator's docstring.

| table | generator | rows a condition | columns |
|---|---|---|---|
| `hbt/` | `dibas/characterise/hbt.py` | up to 200: Nx 1 and 4, VCE 0.2, 0.3, 0.5, 0.8 V and the supply, 20 densities 0.1 to 60 mA/um^2 | jc, Ic, Ib, beta, VBE, gm, go, fT, Cpi, Cmu, Cout, rb, NFmin, Rn, Gopt, Bopt (the last three per emitter unit) |
| `nmos/` | `dibas/characterise/nmos.py` | 5 VDS (0.1, 0.3, 0.5 V, vdd/2, vdd) x VGS 0 to vdd in 25 mV | ID/W, gm/ID, gm, gds, gm/gds, fT, gmb, Cgg, Cgd, Cgs, Csb, Cdb, Cds, Csd (1 MHz), the source's and the drain's own capacitance at 24 GHz, rg, sid, gamma (capacitances and sid per um) |
| `pmos/` | `dibas/characterise/nmos.py` | the same grid in VSD and VSG | the nmos table's columns, with VSG, VSD and ID as magnitudes |
| `nmos_switch/` | `dibas/characterise/nmos.py` | VGS 0 to vdd at VDS = 0 | Ron x W, Cgg/W (on: VGS = vdd, off: VGS = 0) |
| `passives/` | `dibas/characterise/passives.py` | 1 | rppd and rsil ohm/sq, line-width offset, end resistance; cap_cmim per area and per perimeter |
| `hbt_ft_peak.csv` | `dibas/tables.py` | 10 (Nx x VCE) | density of the greatest fT (a parabola in ln Jc through the grid's three best points) and that fT |

- npn13G2: one emitter unit is 0.07 x 0.9 um^2. fT is f |h21| at 10 GHz (ngspice's
  |h21| = 1 crossing reads about 20 % high). rb is Re(1/y11) at 24 GHz with the collector
  shorted, so it holds the emitter's part. The noise parameters are at 24 GHz with the source
  referred to 290 K (DR12), from four noiseless source terminations per bias point.
  The sweep reaches the top densities only where the device can carry them: at VCE 0.2 and
  0.3 V the highest one to three densities are missing (tt_27_1v20 has 194 rows of 200,
  ss_125_1v08 190, ff_m40_1v32 198). At high density the collector is quasi-saturated and
  Cmu (-Im y12 / w) turns negative; the table keeps the sign.
- sg13_lv_nmos: L 0.13 um, W 10 um in ten 1 um fingers, `rfmode=1` (the kit's RF card with
  gate resistance, substrate network and a non-quasi-static channel, which the front-end's RF
  devices use). gm, gds, gmb and the capacitances are read at 1 MHz: at 100 MHz the RF card's
  substrate network swamped gm deep in weak inversion. The 10 GHz f |h21| reading is floored
  near 4.5 GHz by Cgd feedthrough, so below about 15 GHz use gm / (2 pi Cgg) from the same
  row.
- The capacitances come from the indefinite Y matrix: four copies of the device per bias
  point, with the gate, drain, source or bulk AC-driven. C_xy is -Im y_xy / w, the charge on
  terminal x per volt on terminal y, read in the copy that drives y. So a terminal's own
  capacitance, the others AC-grounded, is the sum of its column: cgs + csb + cds at the
  source and cgd + cdb + csd at the drain. The transcapacitance cds is large and negative in
  saturation (the drain current lags the source voltage), so cgs + csb alone is about twice
  the source's own capacitance at the cascode's bias (see the findings).
- The RF card is not quasi-static up to 24 GHz. The source's own capacitance of the nmos at
  VGS 0.785 V, VDS 1.2 V, tt is 0.44 fF/um at 1 MHz (cgs + csb + cds) and 0.67 fF/um at
  24 GHz (css24_ff_um), and the drain's 1.11 and 0.88 fF/um. So the tables also give both
  tuned nodes' own capacitance at 24 GHz (css24_ff_um, cdd24_ff_um), which a model of the
  fold and load tanks should take.
- rg is Re(1/y11) at 24 GHz with drain, source and bulk AC-grounded. The card's own gate
  resistance is mostly a fixed 40 ohm (nmos) or 22 ohm (pmos) per instance (the card's RGO),
  plus RINT / (W L) and the poly's part, so it does not scale with the fingers' width: the
  model gives 50.3 ohm for 10 um in ten fingers and 45.2 ohm for 20 um in twenty. At
  VDS = vdd, tt, the channel adds 10 ohm to the nmos at VGS 0.5 V, 4 ohm at 0.7 V and 2 ohm
  at 1.2 V, and 13, 7 and 3 ohm to the pmos.
- sid is the drain's short-circuit noise current at 24 GHz per um with every terminal
  AC-grounded, and gamma = sid / (4 k T gm/um) at the condition's temperature. It holds all
  the card's noise that reaches the drain: the channel, its induced gate noise, the gate
  resistance (18 % of sid at VGS 0.7 V, VDS 1.2 V, tt) and the substrate network (11 %). A
  model that adds rg as a resistor next to this sid must take that resistor noiseless.
- sg13_lv_pmos: the same device, run with gate and drain below the source and bulk. The
  kit's pmos card scales its channel noise by fnto = 1.85 (the nmos card by 1.0), so the
  pmos gamma is high even at VDS = 0.
- Passives: two widths and two lengths separate sheet resistance, line-width offset and end
  resistance; two plate sizes separate the MIM's area and perimeter capacitance.

## Checks

Each kind of figure is compared once with a second calculation (pytest, fresh runs at
tt_27_1v20):

| figure | second calculation | agreement | test |
|---|---|---|---|
| HBT fT | gm / (2 pi (Cpi + Cmu)) at the same point | 2 % at Nx 4, 1 mA/um^2; 11 % at Nx 1, 10 mA/um^2 | `tests/test_hbt_table.py` |
| HBT VBE | NF kT/q ln(Ic / IS) with the kit's IS and NF at 27 C | within 6 mV, above it by the Early charge term (about 3.5 mV) | `tests/test_hbt_table.py` |
| HBT noise parameters | NF of a `.noise` run with a physical source of 50, 50 + j50 and 200 + j100 ohm | 0.05 dB | `tests/test_hbt_table.py` |
| NMOS gm/ID | two-point difference of ID (+-1 mV) | 3 % (read: 0.0 %) | `tests/test_nmos_table.py` |
| NMOS fT | gm / (2 pi Cgg) | 15 % (read: 3.9 % at VGS 0.6, 0.6 % at 1.2 V) | `tests/test_nmos_table.py` |
| switch Ron | DC run with 1 mV across | 3 % (read: 0.1 %) | `tests/test_nmos_table.py` |
| NMOS and PMOS gmb | two-point difference of ID in VBS (+-1 mV), VGS 0.7 V, VDS = vdd | 3 % (read: 0.0 %) | `tests/test_nmos_table.py`, `tests/test_pmos_table.py` |
| the source's and the drain's own capacitance, 1 MHz and 24 GHz | Im y / w of a lone device with only that terminal driven | 1 % (read: 0.0 %) | both |
| rg | the card's own gate resistance (its operating-point rg) | at or above it, within 10 % (read: nmos 4.1 % over; pmos 11.8 % over, a listed miss) | both |
| sid | `.noise` of a lone device through a 1 ohm CCVS on the drain | 0.5 % (read: 0.0 %) | both |
| sid at VDS = 0 | fnto x 4 k T gds0 (fnto 1.0 nmos, 1.85 pmos) at VGS 0.7 V and vdd | 10 % (read: nmos +9.1 %, +4.0 %; pmos +6.9 %, +3.2 %) | both |
| gamma at VDS = vdd | the long-channel 2/3 to the short-channel 1.5 | nmos 1.06 and 1.17 at VGS 0.5 and 0.7 V, 1.85 at 1.2 V (a listed miss); pmos 1.45 at VSG 0.5 V, 1.65 and 2.23 at 0.7 and 1.2 V (listed misses) | both |
| PMOS signs | every column but cds and csd positive from VSG 0.4 V up at VSD >= 0.3 V, ID rising with VSG | holds | `tests/test_pmos_table.py` |
| rppd, rsil, cap_cmim | the SG13G2 Process Specification's targets (rppd 260 ohm/sq, section 2.8; rsil 7 ohm/sq, section 2.7; MIM 1.5 fF/um^2, section 2.12) | 2 %, 2 %, 5 % (read: exact) | `tests/test_passives_table.py` |

The fT peak, the least VGS and the worst condition are picked by `dibas/tables.py`, tested
with unequal values in both orders (`tests/test_tables.py`, `tests/test_findings.py`). A
missing ngspice, a garbled ngspice log or raw file, a deck that errors, an operating point
that needs more iterations than its counts, an unknown condition and the kit name `nokit`
each fail with the deck or the name in the message (`tests/test_spice_runner.py`). A MOS
table that is missing, has a row of the wrong length, lacks a column or holds a value that
is not a finite number fails when read (`tables.read` with the columns it needs;
`tests/test_pmos_table.py`), and so does a noise summary that lacks a copy or a sweep that
misses one of its frequencies (`tests/test_nmos_table.py`).

## Figures

Each figure prints the run it was drawn from at its foot (tables from
`dibas characterise --conditions all`, the committed run above).

npn13G2 fT against collector current density, Nx 4, VCE at the supply, the nine temperature
and supply pairs of each process; dots mark `hbt_ft_peak.csv`:

![fT against Jc, tt](figures/ft_jc_tt.png)
![fT against Jc, ss](figures/ft_jc_ss.png)
![fT against Jc, ff](figures/ft_jc_ff.png)

How the peak moves with temperature, supply and process:

![fT peak against temperature](figures/ft_peak_move.png)

sg13_lv_nmos gm/ID against ID/W at VDS 0.5 V, the five corners:

![gm/ID against ID/W](figures/gm_id_nmos.png)

sg13_lv_nmos fT against VGS at VDS 0.5 V, with the cascode's 48 GHz:

![NMOS fT against VGS](figures/ft_vgs_nmos.png)

## Findings

Every figure below comes from the committed tables of the runs above (`make tables`,
2026-12-22, and for `tables/nmos/` and `tables/pmos/` `dibas characterise --conditions all
--devices nmos pmos --jobs 2`, 2026-12-23). The run column names the table, or `dibas
findings`, which reads the tables and prints the DR3 and DR10 answers for every condition.
The cascode rows are read at VDS = supply and at the least VGS for fT >= 48 GHz there (DR3),
linear between the table's rows.

| finding | figure | condition | run |
|---|---|---|---|
| npn13G2 fT peak | 349.9 GHz at 39.9 mA/um^2 | Nx 4, VCE 1.2 V, tt_27_1v20 | `tables/hbt_ft_peak.csv` |
| density of the fT peak | 34.8 to 42.1 mA/um^2 | Nx 4, VCE = supply, all 27 conditions | `tables/hbt_ft_peak.csv` |
| peak fT against temperature | 400.1, 349.9 and 294.2 GHz (about -50 to -65 GHz a step) | tt, 1.2 V, at -40, 27 and 125 C | `tables/hbt_ft_peak.csv` |
| peak fT against supply | about +2 GHz per 0.12 V | Nx 4, VCE = supply | `tables/hbt_ft_peak.csv` |
| peak fT against process | 239.3 to 492.4 GHz | ss_125_1v08 to ff_m40_1v32 | `tables/hbt_ft_peak.csv` |
| peak at lower VCE | 213 GHz at 9.5 mA/um^2 (VCE 0.2 V), 310 GHz at 26.7 mA/um^2 (VCE 0.5 V) | Nx 4, tt_27_1v20 | `tables/hbt_ft_peak.csv` |
| DR3: sg13_lv_nmos VGS for fT >= 48 GHz, VDS 0.5 V | 0.80 V (ff) to 0.98 V (ss_27); never at 125 C, where fT tops out at 46.1 GHz (tt), 42.5 GHz (ss; 42.2 GHz at 1.08 V, where the VGS sweep ends) and 46.8 GHz (ff) | VDS 0.5 V | `dibas findings`, `tables/nmos/` |
| DR3: the same at VDS = supply | 0.706 V (ff_27_1v32) to 1.014 V (ss_125_1v08) | VDS = vdd | `dibas findings` |
| DR3: the finding's own case | 0.931 V, where the design review has 0.80 V | ss_m40 at each supply, VDS 0.5 V, W 10 um in 1 um fingers, `rfmode=1` | `dibas findings` |
| DR10: fT of the Nx 4 input pair at 0.26 mA | 70.2 GHz at tt (DR10 estimates 67 GHz), 76.9 GHz at slow_cold, least 46.9 GHz at ss_125_1v08 | VCE = supply | `dibas findings` |
| DR10: the same at 0.26 mA x T/300 K | least 58.7 GHz at ss_125_1v08, most 84.0 GHz at ff_m40_1v32 | 0.202 mA at -40 C, 0.345 mA at 125 C, VCE = supply | `dibas findings` |
| input pair NFmin at 24 GHz | 0.90 dB at tt, 1.65 dB at slow_hot, 0.47 dB at fast_cold | 0.26 mA, Nx 4, VCE = supply | `tables/hbt/` |
| input pair rb | 18.1 ohm at tt, 13.5 to 23.7 ohm over the corners | 0.26 mA, Nx 4, VCE = supply | `tables/hbt/` |
| input pair beta | 821 at tt, 270 at slow_hot, 3458 at fast_cold | 0.26 mA, Nx 4, VCE = supply | `tables/hbt/` |
| sg13_lv_nmos gm/ID at 10 uA/um | 12.5 /V at tt, 11.2 at slow_hot, 13.5 at fast_cold, 13.8 at slow_cold, 11.1 at fast_hot; its VGS moves by about 0.2 V | VDS 0.5 V, the five corners | `tables/nmos/` |
| cascode gamma (sg13_lv_nmos) | 1.29 at tt (VGS 0.785 V), 1.47 at slow_hot (1.014 V), 1.25 at fast_cold (0.721 V) | VDS = supply | `tables/nmos/` |
| cascode source capacitance at 24 GHz (css24) | 0.67 fF/um at tt, 0.65 at slow_hot, 0.68 at fast_cold, against cgs + csb of 1.46, 1.56 and 1.46 fF/um | VDS = supply, VGS as above | `tables/nmos/` |
| cascode drain capacitance at 24 GHz (cdd24) | 0.88, 0.89 and 0.87 fF/um, against cgd + cdb of 0.74, 0.76 and 0.72 fF/um | the same | `tables/nmos/` |
| sg13_lv_pmos fT at VSD = supply | at most 42.8 GHz at tt, 31.7 GHz at slow_hot, 58.8 GHz at fast_cold (48 GHz from VSG 0.981 V), all at VSG = supply | VSD = supply | `tables/pmos/` |
| sg13_lv_pmos gamma and source capacitance at 24 GHz | 1.65 and 0.96 fF/um at tt, 1.62 and 0.96 at slow_hot, 1.71 and 0.94 at fast_cold | VSG 0.7 V, VSD = supply | `tables/pmos/` |
| switch Ron x W | 699 ohm um at tt, 550 at fast_cold, 1069 at slow_hot | VGS = vdd | `tables/nmos_switch/` |
| switch Cgg | 2.10 fF/um on, 1.32 fF/um off | tt | `tables/nmos_switch/` |
| rppd sheet resistance | 231.8 (ff_m40) to 291.9 ohm/sq (ss_125) | all 27 conditions | `tables/passives/` |
| rsil sheet resistance | 4.78 to 10.43 ohm/sq | all 27 conditions | `tables/passives/` |
| cap_cmim | 1.350 to 1.651 fF/um^2, perimeter part 0.040 fF/um throughout | all 27 conditions | `tables/passives/` |

What they mean for the design:

- A second stage or buffer biased at 35 mA/um^2 sits on or just below the fT peak at every
  condition, because the peak's density barely moves while its fT moves a lot.
- The AC-coupled cascode of DR11 sits at VDS = supply (drain at VDD through La, source at
  VSS through Lfs), so its gate needs 1.014 V over its source at slow_hot, 66 mV under the
  1.08 V supply. DIBAS's sizing (`unbuilt:dibas:sizing` in `signoff/pending`) has to take
  this: either the cascode runs near the rail at slow_hot, or the rule is met with a smaller
  margin.
- The cascode's noise rises with its bias: gamma is 1.25 to 1.47 at the DR3 bias of the
  three corners and 1.85 at VGS = VDS = 1.2 V, tt, where the gate resistance's noise is a
  quarter of sid. These figures hold for 10 um instances. One wider instance keeps the
  card's fixed 40 ohm while its gm grows with W, so its gate resistance adds more noise, and
  repeated 10 um instances keep the table's gamma.
- Two-terminal Cgs and Csb put 1.46 to 1.56 fF/um on the fold node where the device shows
  0.65 to 0.68 fF/um at 24 GHz, so a fold coil chosen on cgs + csb is tuned for about twice
  the cascode's real load. The 24 GHz columns css24 and cdd24 are the ones to tune with.
- The pmos reaches 2 x 24 GHz only at the fast corners (58.8 GHz at fast_cold, 47.8 GHz at
  fast_hot), so a PMOS fold breaks the cascode's fT >= 48 GHz rule at tt and slow_hot at any
  VSG, and its gamma is 1.6 to 1.7 at VSG 0.7 V, because the kit's pmos card scales its
  channel noise by 1.85.
- The input pair stays far below its peak density (about 1 mA/um^2 against 35 to 42), as
  DR10 says.
- The tables read the kit's corner files, whose rppd at res_wcs (286 ohm/sq) and res_bcs
  (234) sit just outside the Process Specification's 235 to 285 ohm/sq.

## Not covered here

- Mismatch: the tables are at the corners' mean; the kit's mismatch sections are not run.
- VDSsat is not tabulated. The sizing's headroom rule (VDS >= VDSsat + 0.1 V at slow_cold and
  slow_hot, DR18 and DR20) needs it from the sizing's own run or a later column.
- One MOS geometry (10 um in 1 um fingers) and two HBT sizes (Nx 1 and 4); other widths and
  finger counts scale from these only approximately (the fringe parts do not scale with W,
  and the gate resistance is mostly a fixed part per instance).
- The MOS noise is the drain's short-circuit noise alone: the gate's induced noise and its
  correlation with the drain's, which a full two-port noise model needs, are not tabulated.
  The Y matrix at 24 GHz is tabulated only as the source's and the drain's own capacitance.
- The crossings (fast devices with slow passives and the reverse) are not among the 27
  conditions. The crossings run (DR16, not built yet) will cover them.
