# Device characterisation

DIBAS sizes from device tables, not from one typical table. `dibas characterise` runs
ngspice 45 on the kit's models at 27 conditions and writes `tables/`: npn13G2 by collector
current density, sg13_lv_nmos by VGS (gm/ID, fT) and as a switch, and the passives. Every
figure on this page comes from the committed tables, made by the run below.

## The run

    make tables          # dibas characterise --conditions all --jobs $(nproc)
    make figures         # dibas figures --out doc/figures, from the committed tables
    dibas findings       # the DR3 and DR10 answers below, from the committed tables

Committed run, 2026-12-22, `make tables` on this machine (8 cores, 8 workers): 27 conditions in
78.1 s wall (8.1 core-minutes of user time), 1197 ngspice runs: 1116 for npn13G2 (per
condition and Nx, one VBE sweep and 20 small-signal decks of five bias points each), 27 each
for the nmos bias table, the switch table and the passives. One thread a run, one run folder a
condition and device under `build/characterise/`, seed 1, DC iteration limits by count
(`dibas/spice.py`). CI reruns the nine tt conditions (`tests/test_tables_fresh.py`, 2 workers,
105 s on 2 cores on 2026-12-23, a line printed per condition) and compares them with the
committed files.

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
| `nmos/` | `dibas/characterise/nmos.py` | 5 VDS (0.1, 0.3, 0.5 V, vdd/2, vdd) x VGS 0 to vdd in 25 mV | ID/W, gm/ID, gm, gds, gm/gds, fT, Cgg/W, Cgd/W |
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
  gate resistance and substrate network, which the front-end's RF devices use). gm, gds and
  the capacitances are read at 1 MHz: at 100 MHz the RF card's substrate network swamped gm
  deep in weak inversion. The 10 GHz f |h21| reading is floored near 4.5 GHz by Cgd
  feedthrough, so below about 15 GHz use gm / (2 pi Cgg) from the same row.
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
| rppd, rsil, cap_cmim | the SG13G2 Process Specification's targets (rppd 260 ohm/sq, section 2.8; rsil 7 ohm/sq, section 2.7; MIM 1.5 fF/um^2, section 2.12) | 2 %, 2 %, 5 % (read: exact) | `tests/test_passives_table.py` |

The fT peak, the least VGS and the worst condition are picked by `dibas/tables.py`, tested
with unequal values in both orders (`tests/test_tables.py`, `tests/test_findings.py`). A
missing ngspice, a garbled ngspice log or raw file, a deck that errors, an operating point
that needs more iterations than its counts, an unknown condition and the kit name `nokit`
each fail with the deck or the name in the message (`tests/test_spice_runner.py`).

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

Every figure below comes from the committed tables of the run above (`make tables`,
2026-12-22). The run column names the table, or `dibas findings`, which reads the tables and
prints the DR3 and DR10 answers for every condition.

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
- The input pair stays far below its peak density (about 1 mA/um^2 against 35 to 42), as
  DR10 says.
- The tables read the kit's corner files, whose rppd at res_wcs (286 ohm/sq) and res_bcs
  (234) sit just outside the Process Specification's 235 to 285 ohm/sq.

## Not covered here

- Mismatch: the tables are at the corners' mean; the kit's mismatch sections are not run.
- VDSsat is not tabulated. The sizing's headroom rule (VDS >= VDSsat + 0.1 V at slow_cold and
  slow_hot, DR18 and DR20) needs it from the sizing's own run or a later column.
- One NMOS geometry (10 um in 1 um fingers) and two HBT sizes (Nx 1 and 4); other widths and
  finger counts scale from these only approximately (the fringe and gate-resistance parts do
  not scale with W).
- The crossings (fast devices with slow passives and the reverse) are not among the 27
  conditions. The crossings run (DR16, not built yet) will cover them.
