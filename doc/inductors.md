# Inductors: the model, the chosen spirals and their check

At 24 GHz the coils' Q sets the front-end's gain and noise, so every coil is the project's
own: a square single-ended spiral in TopMetal2 over a slotted Metal1 shield
(`dibas/coils/spiral.py`, drawn by `layout/spiral.py`), a lumped model of it
(`dibas/coils/model.py`, subcircuit `models/inductors.spice`), and a check that binds each drawn
spiral to the netlist instance that simulates it (`dibas check-spirals`).

## The spiral

One or two square turns, both leads leaving the marker's lower edge side by side (LA left, LB
right); two turns step inward at the axis and leave the centre through a TopMetal1 underpass
and a TopVia2 array at each end. The parameters are the kit's `inductor2` ones, as its
KLayout LVS deck reads them: `w` turn width, `s` space, `d` inner edge-to-edge span, `nr_r`
turns. The deck counts the TopMetal2 pieces inside the marker as the turns and derives `d`
from that count, and a square spiral with its exit lead is two pieces for any number of turns
above one, so no third turn is drawn. A throwaway drawing of the path was run through the
kit's deck (`run_lvs.py --net_only`) at (5, 2.1, 40, 1), (6, 2.5, 30, 2) and (10, 3, 60, 2):
it read w, s, d and nr_r back exactly.

## The model

One pi section per spiral:

    LA --[ series branch ]-- LB              models/inductors.spice (subcircuit inductor2),
    LA --| C_w |-- LB                        the capacitors in it too; the extracted netlist
    LA --| C_ox/2 |--[ R_sh ]-- SUB, same at LB  turns them off and carries them as plain ones (DR9)

The series branch carries L and R from the project's own filament solve of the drawn path; the
capacitances come from a 2-D field solve of the drawn cross-sections, through a closed-form fit
that the Python model and the subcircuit share; R_sh is the shield's resistance to its tie.

### The filament solve

`dibas/coils/filament.py` follows FastHenry's method on the drawn path of
`dibas/coils/spiral.py`: turns, the leads inside the marker (and outside it when asked), the
TopMetal1 underpass and a z-directed piece at each pad that carries its cuts' 1.1 ohm each.
Each straight piece (at most 40 um long) is a bundle of parallel filaments of rectangular
section, graded from every face inward: the first cell 0.35 skin depths at the highest
frequency asked, each next one 1.5 times wider. The filaments' partial inductances are
Neumann's integral for parallel filaments in closed form, taken at the exact geometric mean
distance of their sections; perpendicular filaments have none. All filaments of a piece join
at its two nodes and the pieces are in series, so one complex solve per frequency gives the
impedance. At a corner both pieces run to the centre-line corner point and overlap there, as
in FastHenry, so the current turns at either piece's inner edge. What the solve leaves out:
the shield's eddy currents (its slots are taken to stop them), the substrate, and all
capacitance, which the pi section adds.

Its checks (`tests/test_filament.py`):

| check | exact or hand value | solve |
|---|---|---|
| DC resistance of a 100 x 10 x 3 um bar | rho l / (w t) | to rounding |
| low-frequency L of a bar, 100 x 10 x 3, 40 x 20 x 3, 200 x 2 x 3 um | Hoer and Love's exact partial self-inductance (`tests/inductance_reference.py`): 65.339, 15.243, 195.468 pH | 0.02, 0.12, 0.001 % under |
| mutual L of two parallel bars, side by side and stacked | Neumann's integral by Gauss-Legendre quadrature over both volumes | within 0.3 % |
| AC resistance of a round wire, radius / skin depth 1, 3, 10 | J0 / J1 (Bessel): 1.0205, 1.7681, 5.2593 | 0.05, 0.36, 0.09 % off |
| square loop, 100 um side, 10 x 3 um section | Grover's loop formula: 223.6 pH | 223.9 pH |
| refinement at 24 GHz, cells split in two each way / pieces halved | w 20, d 63.81, one turn; w 4, s 2, d 30, two turns | R 0.59 and 0.28 %, L 0.02 and 0.06 %; pieces 0.01 and 0.09 % |

At the refinement used one spiral takes 0.4 to 1.1 s at one frequency on one core (w 4 two
turns 0.36 s, la 0.75 s, ld 1.05 s; `OPENBLAS_NUM_THREADS=1`, 2026-12-23), so the sizing
search screens with the fitted model below and solves only its finalists.

The solve settles the question that the closed forms left open. For the drawn `la` of the
previous model (w 20, s 2, d 63.81 um, one turn) it gives 133.2 pH at DC and, at 24 GHz,
123.1 pH and 0.617 ohm, Q 30.1, where Mohan's current sheet and the bar-by-bar skin rule gave
150.0 pH, 0.560 ohm and Q 40.4. At DC it agrees with the Greenhouse sum (135.7 pH) within
2 %: the closed forms are the ones that read high for one and two turns. At 24 GHz the current
of a wide turn crowds to its inner edge and inner corners, which shortens its path (L falls
by 8 %) and narrows it (R rises 3.3 times over DC).

### The fitted branch

`dibas coil-table` solves a fixed set of 260 drawn spirals (a regular grid and a seeded draw
over the drawable range, and a second seeded draw of 50 that the fit never sees) at DC and
from 12.2 to 51.2 GHz, at 27 C and 11 mohm/sq, into `tables/coils/solve.csv` (19 min on 7
cores, 2026-12-23). A solve with every resistivity scaled by k is k times the solve at f / k,
so that band covers 22 to 26 GHz at every temperature and metal corner: k runs from 0.508
(7.5 mohm/sq at -40 C) to 1.81 (14.5 mohm/sq at 125 C).

`dibas coil-fit` fits one ladder to all of it (`dibas/coils/fit.py`, coefficients in
`tables/coils/fit.csv`):

    Z = k (R_metal + R_cuts) + j w L_inf + sum over m of k R_m j w / (k w_m + j w)

three resistor-inductor pairs with fixed poles at 8, 25 and 80 GHz. Every resistor carries
k = rs_tm2 / 11 mohm/sq x (1 + 3.8e-3 (T - 27 C)) and no inductor does, so the branch obeys
the solve's own law in temperature and metal exactly. L_inf is Mohan's current sheet plus the
lead pair in the marker times a polynomial, and each R_m is the metal's DC resistance times a
polynomial, in ln w and ln d_avg (degree 4) for one turn, and ln w, ln d_avg and ln s (degree 3)
for two. Solves at other resistivities on their own grids (la and ld at 24 GHz, k 0.508, 1.372
and 1.809) meet that law within 1.2 % in R and 0.1 % in L (2026-12-23). The fitted range: one turn, w 2 to 20 um, lead gap 2 um, d up to 200 um; two turns,
w 2 to 14 um, s 2 to 8 um, d up to 150 um. Over the band the branch lies within 1.46 % of the
fit set's solves and within 0.80 % of the held-out ones, in R and in L
(`tests/test_coil_fit.py`).

`models/inductors.spice` writes the same ladder out as ngspice parameters of w, s, d and nr_r
(so LVS still reads them), with `l_lead` and `r_lead` for the leads outside the marker. The
sheet resistance's default follows the resistor section in force, so no bench passes it:
14.5 mohm/sq with res_wcs (the slow corners), 7.5 with res_bcs (the fast ones), 11 with res_typ
(DR26); a crossing's resistor section sets it the same way. DIBAS's Python model refuses a spiral
outside the fitted range; the subcircuits do not check it and extrapolate without a message
(inductor3 stops only on a turn count other than two). The sizing search refuses a spiral whose
branch differs from a fresh solve by more than 3 % in R or L at 22, 24 or 26 GHz, -40, 27 or
125 C and 7.5, 11 or 14.5 mohm/sq, or whose self-resonance is under 2.5 x 24 GHz. The 10 % rule
between the closed forms and Greenhouse is gone.

Checks (`tests/test_coil_fit.py`, `tests/test_inductor.py`, `tests/test_coil_corner.py`):
the front-end's four coils against a fresh solve at all 27 of those points, and eight further
one- and two-turn spirals across the range (w 2.5 to 18 um, none in the table) at the nine
points of target metal, all within 3 %; a branch made 4 % high in L reads about +4 %; the
subcircuit's branch (`caps=0`) in ngspice against the Python model's at 22 to 26 GHz, -40 and
125 C within 0.1 %; la
at 125 C against a solve with 1.3724 times the resistivity on its own grid within 3 %; an
ngspice run at slow_hot with no `rs_tm2` from the bench reads the model's figure at 14.5
mohm/sq, and the crossing with res_bcs the one at 7.5.

### Capacitances and the shield

`dibas/coils/field.py` solves the 2-D cross-sections: rectangular conductors in one oxide of
relative permittivity 4.1 over the shield taken as a plane (by images), panels of uniform
charge graded toward the corners, Galerkin matching with the panel integrals in closed form.
C_ox sums every segment over the shield, alone or beside the next turn; C_w sums the leads'
facing sides at the full voltage, the side walls between turns at half the voltage (energy
weight 1/4) and the underpass's crossing (the section's mutual over the crossing's length).
For w 10, s 2 um the solve's turn-to-turn capacitance is 3.04 epsilon per length, where the
previous model's side-wall plate gave 1.5 (DR31). A lone strip agrees with Sakurai and
Tamaru's expression within 5 % inside its fit's range (w/h 0.3 to 3; the TopMetal2 strip of
w 10 um, +3.8 %), the solve converges within 0.05 % at twice the panels
(`tests/test_field.py`). The field solve leaves out the passivation above TopMetal2 and the
layered oxide (one permittivity), the shield's slots and the 3-D ends. R_sh is the shield's
resistance to its tie for a displacement current spread evenly over the marker (fingers
1.0 um with 0.22 um slots, each fed along its length, and a 2 um frame fed along both halves of
its perimeter), 2.31 ohm for la.

The subcircuits carry these capacitances, so a schematic-level run tunes its coils as DIBAS
does. ngspice cannot run the field solve, so ln C_w and ln C_ox of each kind of coil (one- and
two-turn `inductor2`, two-turn `inductor3`) are fitted as polynomials of degree 5 in ln w,
ln d_avg and, for two turns, ln s (`dibas/coils/caps.py`, `tables/coils/fit_caps.csv`, written
by `dibas coil-fit --caps`). The fit takes the solve table's fit set and a log grid over the
fitted range, about 550 coils a kind of two turns. The Python models take the same fit, and
the field solve is the reference it is held to. On coils it never saw (the table's held-out set
and a seeded draw, 175 to 180 a kind) the worst errors are 0.009 % for one turn, 0.028 % for
two-turn spirals and 0.018 % for centre-tapped coils, all in C_w; the worst on the fitted coils
is 0.080 % (C_w of (14, 8, 72, 2)). These figures are in the table's header (`dibas coil-fit
--caps`, 2026-12-23), and an error above 0.1 % stops the command. The subcircuit computes the
marker's side from w, s, d and nr_r as `dibas/coils/spiral.py` sizes it (the outer span and
twice the margin) and takes R_sh from it. In ngspice the port impedance of la, ld and
(3, 2, 120, 2), and of the centre-tapped (6, 2.5, 40, 2), (10, 3, 80, 2) and (12, 2, 140, 2)
in both modes, meets the Python models' from 12.2 to 51.2 GHz within 1 % in magnitude and
0.01 rad in phase, and their self-resonances (21.6 to 221 GHz) within 2 % (`pytest
tests/test_coil_caps.py`, 2026-12-23). Both take the same fit, so they differ only by
ngspice's arithmetic. The field solve counts a turn as faced by the next where the two overlap
by a width or more. A centre-tapped coil at its least d overlaps by exactly a width, which
counts, so C_w is continuous in d there (a strict bound would drop it by about a third).

## The chosen spirals

`dibas inductors` takes each of the reference's four differential coils (*Two 24 GHz Receiver
Front-ends in 130-nm CMOS using SOP Technology*, Table I) as two single-ended spirals of half
the value, searches one and two turns over the fitted range (w and s in 0.5 um steps), solves
d for the target L at 24 GHz on the 0.01 um drawing step, refuses a spiral whose
self-resonance is under 2.5 x 24 GHz, ranks the rest by the port's Q, and solves the best
ones until one agrees with its solve within 3 %. It writes `sizing/inductors.toml` and this
table (24 GHz, 27 C and 11 mohm/sq unless the column says; "branch vs solve" is the worst of
the 27 points; Table I's L is differential, from FastHenry and the authors' own tool):

<!-- table: generated by `dibas inductors`; do not edit -->
| coil | target pH | w um | s um | d um | turns | L pH | R ohm | Q | port Q | Q at -40 / 125 C | Q at slow_hot (125 C, 14.5 mohm/sq) | SRF GHz | branch vs solve | marker um^2 | Table I: L diff pH, Q, turns, f_s GHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| la | 150 | 20 | 2 | 75.79 | 1 | 150.0 | 0.704 | 32.1 | 27.0 | 37.1 / 27.6 | 24.3 | 69 | R +0.8 % | 15823 | 300, 16.4, 2, 114.3 |
| lb | 205 | 14.5 | 2 | 94.7 | 1 | 205.0 | 0.999 | 31.0 | 24.6 | 35.8 / 26.5 | 23.3 | 60 | R -0.6 % | 17876 | 410, 18.8, 2, 87.2 |
| lc | 245 | 9 | 2 | 102.29 | 1 | 245.0 | 1.433 | 25.8 | 20.8 | 29.9 / 22.0 | 19.1 | 60 | R -0.3 % | 16975 | 490, 20.2, 2, 71.1 |
| ld | 305 | 6 | 3 | 39.52 | 2 | 305.0 | 2.295 | 20.0 | 16.6 | 23.6 / 16.8 | 14.3 | 60 | R +0.2 % | 8014 | 610, 23.5, 3, 49.8 |
<!-- end of generated table -->

Its lines (run `dibas inductors`, 2026-12-23):

    la 150 pH: w=20 s=2 d=75.79 nr_r=1: highest port Q at 24 GHz (27.0) of 59 spirals kept whose branch is within 3 % of its solve (worst: R +0.8 %); 0 refused as self-resonance is under 60 GHz, 0 as the fit is more than 3 % off the solve
    lb 205 pH: w=14.5 s=2 d=94.7 nr_r=1: highest port Q at 24 GHz (24.6) of 85 spirals kept whose branch is within 3 % of its solve (worst: R -0.6 %); 11 refused as self-resonance is under 60 GHz, 0 as the fit is more than 3 % off the solve
    lc 245 pH: w=9 s=2 d=102.29 nr_r=1: highest port Q at 24 GHz (20.8) of 107 spirals kept whose branch is within 3 % of its solve (worst: R -0.3 %); 22 refused as self-resonance is under 60 GHz, 0 as the fit is more than 3 % off the solve
    ld 305 pH: w=6 s=3 d=39.52 nr_r=2: highest port Q at 24 GHz (16.6) of 113 spirals kept whose branch is within 3 % of its solve (worst: R +0.2 %); 64 refused as self-resonance is under 60 GHz, 0 as the fit is more than 3 % off the solve

and the largest L that one and two turns reach under each self-resonance rule (the fold-tank
rule's 1.25 x 24 GHz and the 2.5 x of every other coil), with its Q:

    1 turn(s), self-resonance at 1.25 x 24 GHz or above: largest L 580 pH (w=7.5 s=2 d=198.82 nr_r=1), Q 28.8, port Q 6.7, self-resonance 30.0 GHz
    2 turn(s), self-resonance at 1.25 x 24 GHz or above: largest L 933 pH (w=2 s=3.5 d=94.1 nr_r=2), Q 15.1, port Q 5.1, self-resonance 30.0 GHz
    1 turn(s), self-resonance at 2.5 x 24 GHz or above: largest L 351 pH (w=2 s=2 d=113.9 nr_r=1), Q 14.0, port Q 11.5, self-resonance 60.0 GHz
    2 turn(s), self-resonance at 2.5 x 24 GHz or above: largest L 415 pH (w=2 s=3 d=48.65 nr_r=2), Q 10.2, port Q 8.5, self-resonance 60.0 GHz

Every coil now reaches Q 20 to 32 at 24 GHz on the solve, above the reference's 16.4 to 23.5
for twice the inductance differential: with the closed forms gone, lc and ld are no longer
left with narrow spirals, and la, lb and lc are single loops. At slow_hot (125 C, 14.5
mohm/sq) their Q falls to 14.3 to 24.3. The largest inductances come from narrow spirals
with a low port Q: one turn stops at 580 pH for the fold-tank rule and 351 pH for 2.5 x, two
turns at 933 and 415 pH, which bounds the input stage's tank coils. DIBAS's sizing, which is
not built yet, will size the stage coils for the stage's own nodes, so the table's values are
starting points.

## Centre-tapped coils

A coil whose two ends carry opposite signals is one symmetric centre-tapped spiral rather
than two single-ended ones: `TappedSpiral` in `dibas/coils/spiral.py`, drawn by
`layout/spiral.py` when a sizing file says `kind = "inductor3"`. The path from LA takes the
left half of the inner turn, crosses to the right half of the next turn out on the axis, and
so on to the middle of the outer turn, which is the tap; the path on to LB is its mirror. At
each crossing one half stays on TopMetal2 and jogs across the axis while the other dives to
TopMetal1 a pitch before it, so the kit's deck counts nr_r TopMetal2 pieces. LA and LB leave
the lower edge on TopMetal1 and the tap LC on TopMetal2 between them, as the kit's deck takes
an `inductor3`; the schematic line is `XL1 LA LC LB VSS inductor3 w= s= d= nr_r=`, the kit
symbol's pin order (DR29).

The kit's deck (`run_lvs.py --net_only`, 2026-12-23) read w, s, d and nr_r back exactly at
(6, 2.5, 40, 2), (10, 3, 60, 2), (4, 2, 60, 4), (3, 2, 23, 6), (20, 5, 100, 2) and
(7.37, 2.13, 41.11, 2), and matched a one-line schematic; it fails w 6.5u, d 42.5u, nr_r 3 and
a swapped pin order. An odd nr_r puts the path's middle on the outer turn's upper side, so LC
leaves through the upper edge, and the deck, which takes d only from a side no pin touches,
reads d = 0 (`kit:lvs:inductor3_odd_turns` in `signoff/pending`); DIBAS draws and fits even
turns only. The kit's own inductor3 PCell does not read back either: (6, 2.5, 40, 2) reads
s 2.496u and d 60.608u. All eleven drawn sets, several at their least span, passed the kit's
DRC through `signoff run --only drc,lvs`.

The solve takes the coil as three terminals: `filament.tapped` gives the impedance matrix of
the ports LA-LC and LB-LC, each through the tap. With an even nr_r half B has one TopMetal1
underpass and two cut arrays more than half A, so the halves differ in R (1.078 against
1.340 ohm at 24 GHz for (6, 2.5, 40, 2)) though not in L. The model (`dibas/coils/tapped.py`)
is a T: an arm from LA and one from LB to the tap, one fitted ladder on each half's own DC
resistance, and a common arm from the tap to LC whose inductance is negative (the halves'
coupling exceeds the tap lead's own L); in `inductor3` the arms' first inductors couple
through K and the tap arm carries a small positive L, so every element is positive. The fit
(`dibas coil-table --tapped`: 186 two-turn coils, about 29 min on 6 cores; `dibas coil-fit
--tapped`) holds from 12.2 to 51.2 GHz within 0.4 % in differential R, 0.2 % in differential
L, 1.1 % in common-mode R and 1.0 % in common-mode L over the fitted range (two turns, w 2.5 to
14 um, s 2 to 8 um, d up to 150 um; at w 2 um the common mode's R missed 3 % at the fast
corner). Fresh solves of three coils off the table, at 22, 24 and 26 GHz and -40, 27 and
125 C, lie within 0.4 %. Four turns are not fitted: over the range that matters (w 7, d 100 um)
they mesh into 9667 filaments, minutes a frequency.

The coil's capacitances come from the field solve as for `inductor2`: C_ox in quarters at LA
and LB and a half at the tap, C_w across LA and LB from the turns' facing sides and the
crossings at half the voltage, and the leads (LA and LB on TopMetal1 with the tap's TopMetal2
between them). The differential figures drive a current into LA and out of LB with every node
free, so the tap sits at the middle; the common-mode ones tie LA and LB against a grounded tap.
For (10, 3, 80, 2): 326 pH a side, differential Q 33.2 (22.4 at the port), Rp 3128 ohm,
self-resonance 44.3 GHz; common mode 51 pH, Q 8.6, self-resonance 108.7 GHz.

`dibas inductors` compares, for 300 pH to 1 nH a side, the best centre-tapped coil with the
best pair of single-ended spirals under the same self-resonance rule, by the differential
port's Q and by the differential tank's parallel resistance at 24 GHz with the coil's own
capacitance (a pair's Rp is twice one spiral's); (w, s, d) in um:

<!-- centre-tapped table: generated by `dibas inductors`; do not edit -->
| L a side pH | centre-tapped: best port Q (w, s, d) | its Rp ohm | best Rp ohm | single-ended pair: best port Q (w, s, d, turns) | its Rp ohm | best Rp ohm |
|---|---|---|---|---|---|---|
| self-resonance at 1.25 x 24 GHz or above | | | | | | |
| 300 | 24.4 (14, 6, 74.29) | 3157 | 3198 | 20.3 (12.5, 2, 126.1, 1) | 2539 | 2650 |
| 400 | 20.3 (10, 6, 96.19) | 3896 | 4321 | 17.5 (10, 3, 50.93, 2) | 3250 | 3349 |
| 500 | 16.0 (8, 6, 114.53) | 4540 | 5015 | 14.8 (6, 3, 61.47, 2) | 3488 | 4200 |
| 600 | 12.3 (6, 7, 130.3) | 4819 | 5304 | 12.3 (6, 3, 71.82, 2) | 4307 | 4783 |
| 700 | 9.2 (4, 7, 142.43) | 4703 | 4947 | 10.0 (4, 3, 78.75, 2) | 4284 | 5092 |
| 800 | none |  |  | 7.5 (4, 3, 87.79, 2) | 4961 | 4987 |
| 900 | none |  |  | 5.6 (2, 3, 90.77, 2) | 3871 | 3876 |
| 1000 | none |  |  | none |  |  |
| self-resonance at 2.5 x 24 GHz or above | | | | | | |
| 300 | 15.9 (5, 5, 71.13) | 1725 | 1725 | 16.6 (6, 3, 38.91, 2) | 1786 | 1787 |
| 400 | none |  |  | 8.4 (2, 3, 47.2, 2) | 1216 | 1216 |
| 500 | none |  |  | none |  |  |
| 600 | none |  |  | none |  |  |
| 700 | none |  |  | none |  |  |
| 800 | none |  |  | none |  |  |
| 900 | none |  |  | none |  |  |
| 1000 | none |  |  | none |  |  |
<!-- end of generated centre-tapped table -->

and the largest L a side that a centre-tapped coil reaches (run `dibas inductors`, 2026-12-23):

    centre-tapped, differential self-resonance at 1.25 x 24 GHz or above: largest L 775 pH a side (w=3 s=6 d=149.94 nr_r=2), differential Q 17.5, port Q 5.8, Rp 3790 ohm, self-resonance 30.0 GHz
    centre-tapped, differential self-resonance at 2.5 x 24 GHz or above: largest L 350 pH a side (w=3 s=8 d=78.33 nr_r=2), differential Q 11.0, port Q 9.2, Rp 1163 ohm, self-resonance 60.0 GHz

Up to 500 pH a side the centre-tapped coil gives the higher port Q and Rp (at 300 pH: Q 24.4
against 20.3, Rp 3157 against 2539 ohm); at 600 and 700 pH the two kinds are even, and beyond
700 pH only the single-ended pair's narrow two-turn spirals reach the tank rule, at port Q 7.5
and under. The centre-tapped coil's largest L sits at the fitted range's d limit of 150 um, so
a wider range (or four turns) might reach further; the rule, not Q, sets the limit for both
kinds (DR30).


### The cell spiral_diff

`spiral_diff` is the centre-tapped coil (6, 2.5, 40, 2), about the reference's La (300 pH
differential, two turns): 310 pH differential at 24 GHz in the solve, with its shield, tie and
20 um leads (`sizing/spiral_diff.toml`, `cells/spiral_diff.spice`: `XL1 LA LC LB VSS inductor3
w=6u s=2.5u d=40u nr_r=2`). In `signoff run` (2026-12-23) it passes drc, lvs through the kit's
deck ("1 devices and 4 ports match", read back as `inductor3 w=6u s=2.5u d=40u nr_r=2`) and
pex on the netlist that `extract/spiral.py` builds: Magic's core, the `inductor3` instance with
the leads' 18.2 pH and 0.259 ohm (LA and LB together) and the tap lead's 2.95 pH and 0.083 ohm
from the solve, C_w 4.88 fF and C_ox 39.6 fF in quarters and a half through 1.454 ohm of
shield each: 52.71 fF of wiring against Magic's 41.16 fF with the coil as a wire. Its core's
own LVS item fails as spiral_la_core's does (a tool row). `dibas check-spirals` passes it.

![spiral_diff layout](figures/layout_spiral_diff.png)

## The spiral cell and its sign-off

`spiral_la` is one spiral of the coil la (it reads `coil = "la"` from `sizing/spiral_la.toml`
and the geometry from `sizing/inductors.toml`) with its shield, its tie and TopMetal2 leads of
20 um from the marker's edge to the pins LA and LB (`layout/spiral.py`; schematic
`cells/spiral_la.spice`: `XL1 LA LB VSS inductor2 w=20u s=2u d=75.79u nr_r=1`).

![spiral_la layout](figures/layout_spiral_la.png)

- The shield: Metal1 fingers 1.0 um wide with slots of the kit's M1.e (0.22 um), normal to
  the turn above them in four triangular sectors split along the diagonals (staircase ends,
  Manhattan only), tied to a 2 um frame in the marker's margin that is cut once at the top, so
  the Metal1 is one piece with no loop; a strap takes it to a ptap below the marker, labelled
  VSS. It covers 81.3 % of la's marker; `layout/spiral.py` refuses to draw a shield under
  75 %. PWell:block and the no-fill layers that the kit's PCell adds are not drawn: neither
  deck needs them, and Magic reads PWell:block as a well of its own, which would leave the
  shield over a floating node.
- DRC: clean in `signoff run` for spiral_la and spiral_la_core, and for nine more sets of
  (w, s, d, nr_r) through the same deck runs: (2, 2, 10, 1), (5, 2.1, 40, 1), (10, 2.5, 40, 1),
  (20, 5, 60, 1), (2, 2, 20, 2), (6, 2.5, 30, 2), (10, 3, 60, 2), (20, 4, 100, 2),
  (7.37, 2.13, 41.11, 2). Slots of 0.15 um gave 216 M1.b errors there, so the runs see the
  shield. lb, lc and ld are not cells of the configuration yet; drawn the same way (20 um
  leads) into a throwaway configuration under `build/`, all three passed drc and lvs in
  `signoff run --only drc,lvs` (2026-12-22).
- LVS: `signoff run` runs spiral_la through the kit's KLayout deck ("1 devices and 3 ports
  match"); a schematic with w = 10.5u or nr_r = 2 fails it.
- Extraction (DR9): Magic reads the spiral as a wire from LA to LB, so spiral_la signs off on
  the project's netlist (`extracted`), which `make extracted` builds: `signoff extract` of the
  twin `spiral_la_core` (leads, shield and tie, no spiral), wrapped by `extract/spiral.py`
  with the `inductor2` instance, the winding capacitance and C_ox/2 at each pin in series
  with the shield's resistance to VSS. The subcircuit holds the same capacitors, so the
  instance turns its own off (`caps=0`) to count them once, and the script stops on a model
  whose subcircuit holds capacitors without that switch. signoff's pex refuses L elements, so
  the two 20 um leads go into the instance as its parameters `l_lead` and `r_lead` (DR13): 7.49 pH and
  0.159 ohm at 24 GHz from the filament solve of the spiral with and without them (at DC they
  add 11.6 pH and 0.022 ohm; at 24 GHz the pair's opposite currents crowd to the facing
  edges). Inside the instance the leads' R follows the metal's corner and temperature with
  the branch. The netlist holds 77.24 fF of wiring capacitance and passes pex's test of at
  least half of Magic's figure for the cell with the spiral as a wire (`signoff run`,
  2026-12-23; the same figure with `caps=0` in `signoff run --only drc,lvs,pex`, 2026-12-23). The capacitors sit at the pins rather than at the marker's edge, 20 um of lead
  away.
- spiral_la_core's own LVS item fails in signoff ("the schematic holds no device": the core of
  a lone spiral has only wires). `signoff/pending` lists it as a tool row; the match that
  `signoff extract` makes before writing the core's netlist stands in (it refused a variant
  with LA and LB bridged: "the ports LA and LB are shorted").

## The spiral check

`dibas check-spirals GDS NETLIST` (`dibas/coils/check.py`) finds every `inductor2` marker in
the GDS, measures the drawn turns, width, space and inner span from the TopMetal2 and TopMetal1
inside it (rays from the centre for the turns and the span, the narrowest and widest metal for
the width, the least gap for the space), pairs it with the netlist instance whose first two
nets are the nets at its LA and LB pins (traced through the metals and their labels), and
compares: w, s and d within half the 5 nm grid, turns exactly. Under each marker it asks for a
shield: Metal1 covering at least 70 % of the marker (la's draws 81.2 %; one lost sector of
fingers reads 62 to 65 %), no Metal1 piece wider than 2 um (the frame) and no loop, and joined
to the net labelled VSS. Each miss exits non-zero naming the instance and the difference; a
missing shield reads "no shield under". It prints each lead's length and width. On spiral_la:

    XL1: drawn w 20 um, s 2 um, d 75.79 um, nr_r 1 (marker centred at 0, 62.895 um)
    XL1: under the turns widest slot 0.22 um (at most 0.22), longest Metal1 along a turn 1 um (at most 2), 0 um of turn width off the shield, 0 loops from Metal1 to TopMetal1, 1 of 1 shield nets tied to a ptap
    XL1: LA reaches LB inside the marker (0 underpass ends); LA and LB are two nets outside it
    XL1: shield 81.3 % of the marker (at least 70 %), widest Metal1 2 um (at most 2), 0 loops, 1 of 1 pieces on VSS
    XL1 LA lead: TopMetal2 20.00 um x 20.00 um
    XL1 LB lead: TopMetal2 20.00 um x 20.00 um

Before it compares sizes it checks the drawn path and the shield, and names each defect in the
designer's words, with the instance and the marker's position
(`dibas/coils/check.py`, `dibas/coils/check_shield.py`):

| defect | message (abridged) |
|---|---|
| a turn cut through its width, a notch | `open turn between LA and LB`; `the turn is narrower than 6 um over 3 x 3 um at x, y` |
| every cut at one underpass end removed; one cut missing or one too many | `no TopVia2 at the underpass end near LB`; `3 of 4 TopVia2 cuts at the underpass end near LA`; `10 TopVia2 cuts ... where the model has 9` (the ends are found from TopMetal1 under TopMetal2, the count is the model's) |
| LA and LB bridged outside the marker; a bridge across the gap; a cut where the underpass only crosses a turn | `LA shorted to LB outside the marker`; `short inside the marker ...`, `TopMetal2 bridging the coil at x, y`; `a TopVia2 cut joins the underpass to the turn that it crosses` |
| a bump or a stub on a turn | `extra TopMetal2 on a turn at x, y`; `loose TopMetal2 at x, y, joined to neither LA nor LB` (found before the sizes are measured, so they are no longer read as "drawn w") |
| a closed ring on any metal from Metal1 to TopMetal1, or a loop closed through vias, under the marker | `loop on Metal2 under the marker`; `loop through Metal2 and Metal3 ... closed through their vias` |
| shield fingers deleted or a slot widened; fingers run along a turn | `shield gap of 1.44 um under the right side (slots of 0.22 um drawn)` (a slot just over 0.22 um fails); `shield fingers run along the turn under the bottom side` |
| the shield moved off a turn | `turn over bare substrate on the left side: 4 um of its width over 115.79 um of its length` |
| the ptap, its contacts or its pSD removed, or the ptap in an NWell | `shield not tied to a ptap` |

Each defect is a klayout.db script under `tests/cases/defects/` that mutates a copy of a GDS
built at test time, finding its place from the drawing; `tests/test_check_defects_path.py` and
`tests/test_check_defects_shield.py` run them on spiral_la's sizes, two two-turn coils and a
centre-tapped coil, each with the unmutated drawing passing and, where there is a limit, a case
just over it.

`dibas check-spirals` reads every `inductor3` marker the same way. It takes LA and LB on
TopMetal1 and the tap LC on TopMetal2, as the kit's deck does, counts the turns as the
TopMetal2 pieces inside the marker (rays from the centre must cross as many), derives d as the
deck does (the outer extent along the pins' edge less 2 (n - 1) s and 2 n w) and holds the
spans across and upwards to it, so a coil one grid step off square fails. The tap's lead must
leave on the axis, and the pins must lie LA, LC, LB from the lower left, because the deck
numbers them by position, not by their texts (a coil turned by 180 degrees fails). Inside the
marker LA must reach LC and LC must reach LB through TopMetal2, TopVia2 and TopMetal1, so a cut
turn or a missing via array is an open coil (the kit's deck merges the two metals without the
vias and would pass it); outside it LA, LC and LB must be three nets. The coil pairs with the
`inductor3` instance whose nets at LA, LC and LB, in the symbol's order, are the drawn ones, and
its shield is held to the rules above. On spiral_diff it prints `drawn w 6 um, s 2.5 um, d 40
um, nr_r 2, LC 0 um off the axis` and `LA reaches LC and LC reaches LB inside the marker; LA,
LC and LB are three nets outside it`. Its cases, each drawn at test time, are in
`tests/test_check_tapped.py`; what it does not see: a short between turns through a TopMetal1
bar with vias, LA and LB off symmetry about the axis, octagonal coils.

Its cases are in `tests/test_check_spirals.py` (a width or any netlist size one grid step off,
a turn count one off either way, a shield not joined to VSS, a shield just under and just over
the share, a solid plate, a closed frame, two spirals against a netlist that lists them in the
other order, and missing or garbled inputs). The fault `pgs_removed`
(`tests/faults/pgs_removed.patch`) makes `layout/spiral.py` draw spiral_la without its shield;
`signoff run` builds it with `make gds` and `dibas check-spirals` refuses it ("no shield
under"). What the check does not see: whether the drawn path follows the model's segments (a
turn routed another way at the right width and topology passes); shorts or loops between
turns on Metal1 to Metal5 that close outside the marker; shield gaps away from the turns
(inside the innermost turn, in the margin) beyond the 70 % share; the last finger of a sector
next to its diagonal (no finger beyond it bounds the gap); fingers wider than drawn up to the
2 um limit; how good the tie is (any ptap on the shield's net counts); shields of another
pattern; width changes of two grid steps or less, which the size comparison reads as "drawn
w"; netlists with the spirals inside subcircuits used more than once; and leads continuing on
lower metals (only the first piece is printed). Where two sectors meet on a diagonal the
fingers' ends leave 1.44 um squares under every turn corner; the gap rule treats them as drawn.

What the model leaves out: the shield's eddy currents and the substrate under the slots (the
solve takes the slotted shield as carrying no current and the field solve takes it as a solid
plane), capacitance inside the filament solve (the pi section adds it as lumped elements, so
the distributed voltage along the turn is not in the branch), the passivation's permittivity,
and the coupling between coils. The ladder holds from 12.2 to 51.2 GHz at target metal, which
covers 22 to 26 GHz at every corner; at DC it gives the exact DC resistance and an inductance
within 5.5 % of the DC solve over the table (worst for a wide loop of small span; table run
of 2026-12-23), which only the bias point sees.
