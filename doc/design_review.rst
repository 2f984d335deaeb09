Findings DR1 to DR22, DR24 to DR26 and DR29 to DR32
===================================================

One row for each finding DR1 to DR22, DR24 (a row for each defect class), DR25, DR26 and
DR29 to DR32 raised against the design of
``frontend_diff`` (the other findings of the later reviews get their rows with the parts that
cover them): the
case in which the design fails, its severity by what it would cost the specification (high:
a binding row is missed or passes falsely; medium: a test, a fault or the CI limit is
weakened; low: neither), the fix or the reason for none, and the test or run that covers
it. "Not built yet: step N" names the step of the order of work that builds the cover:
2 device characterisation, 3 inductor model, spirals and ``check-spirals``, 4 sizing,
prediction, schematics and benches, 5 whole layout, extraction and faults, 6 views.

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - cover
   * - DR1
     - A bias current set by an rppd resistor from VDD into a diode-connected HBT runs at
       0.51 times its tt value at slow_cold and 1.66 times at fast_hot, so 2 gm Z0 spans
       0.66 to 1.66, the input stage's S11 rises to -12 dB before any detuning, each gain
       stage loses about 4 dB at the slow corners, and fast_hot becomes the worst power
       corner.
     - high
     - Constant-gm reference (delta VBE over rppd); DIBAS tabulates reference current,
       2 gm Z0 and headroom at all 27 conditions; the power budget is set at fast_hot
       (tt at most 16 mW).
     - Tables at the 27 conditions: ``tables/`` from ``make tables`` (rppd 231.8 to
       291.9 ohm/sq, HBT VBE and gm per condition; ``doc/characterisation.md``), checked by
       ``tests/test_passives_table.py`` (rppd against the Process Specification's 260
       ohm/sq) and ``tests/test_hbt_table.py`` (VBE against the kit's IS). Not built yet:
       step 4 (cell ``bias_reference`` and its table of reference current, 2 gm Z0 and
       headroom). Until then bench ``input_op`` biases the input pair from an ideal PTAT
       current (0.26 mA x T/300 K).
   * - DR2
     - A gate bias taken from a divider on VDD does not follow the NMOS threshold: an IF
       buffer at 0.58 VDD draws 0.44 mA at slow_cold and 5.04 mA at fast_hot (2.06 mA at
       tt), which moves conversion gain by -7.6 to +2.5 dB, so no gain split holds gain
       >= 12 dB at the lowest corner and ICP1dB >= -25 dBm at the highest.
     - high
     - Every NMOS gate bias comes from a diode-connected replica fed by a mirrored
       reference current; DIBAS reports the corner spread of conversion gain and sets the
       split against both ends.
     - Not built yet: step 4 (replica biases with the reference, gain split in DIBAS).
       Bench ``input_op`` holds the cascode gate at an ideal 1.05 V meanwhile.
   * - DR3
     - At ss, -40 C and VDS 0.5 V an sg13_lv_nmos cascode biased at VGS 0.58 V reaches an
       fT of only 12 GHz (48 GHz at 0.80 V), and a 2.5 mA second stage would need about
       560 um of width at that bias.
     - high
     - The cascode keeps fT >= 2 x 24 GHz at every condition; NMOS fT is tabulated against
       VGS; sizing and prediction carry the cascode node's capacitance and loss.
     - Bench ``input_op`` prints the cascode ``vgs_min_v`` at the five corners
       (``signoff run``); ``tests/test_input_op.py::test_bench_vgs_matches_lone_device``.
       NMOS fT against VGS at 27 conditions: ``tables/nmos/`` (``make tables``), fT checked
       against gm / (2 pi Cgg) and gm/ID against a two-point difference by
       ``tests/test_nmos_table.py``; ``dibas findings`` (tested by
       ``tests/test_findings.py``) answers the case: at VDS 0.5 V fT never reaches 48 GHz
       at 125 C (at most 46.8 GHz), and at VDS = VDD, the AC-coupled cascode's, it needs
       VGS 0.706 to 1.014 V, worst ss_125_1v08 (``doc/characterisation.md``). The sizing
       that meets it is not built yet: step 4.
   * - DR4
     - With one input HBT at a quarter of its emitter area the differential input
       resistance is 2/(gm1 + gm2), about 160 ohm, and an idealised deck still gives Sdd11
       of -10.8 dB at tt and -17.4 dB at fast_cold, so a one-sided area fault can pass
       s11; a sizing file with one Nx for both sides cannot express that fault.
     - medium
     - Nx is held for each side; two faults, ``hbt_quarter_area`` (one side) and
       ``hbt_quarter_area_pair`` (both); DIBAS predicts each faulted S11 at each corner
       before the faults are built; a fault that is not caught stays a listed miss.
     - ``tests/test_sizing.py::test_size_past_limit_refused`` (one Nx per side, ``nx_p``
       and ``nx_n`` in ``sizing/input_stage.toml``); the layout draws the two sides at
       different Nx. ``dibas predict`` with Q1 at Nx 1 and with both at Nx 1 reads S11 -9.79 to
       -10.15 dB and -4.20 to -4.49 dB at the five corners (``doc/input_stage.md``,
       Quarter-area faults, 2026-12-23): the pair fault would be caught everywhere, the
       one-sided one at slow_hot only. The faults themselves: not built yet: step 5.
   * - DR5
     - In an idealised voltage-mode ring mixer driving high-impedance buffer gates, an
       open LOP drops the IF output only from 12.58 mV to 12.35 mV (0.16 dB), so the
       ``lo_net_open`` fault can pass conversion_gain.
     - medium
     - The fault runs at schematic level first and its figure is recorded; a second fault,
       ``lo_net_open_isolation``, judges the same cut on lo_rf_isolation; a miss stays
       listed with its figure. The mixer is not changed to catch the fault, because that
       would weaken the design for the sake of a test.
     - Not built yet: step 4 (schematic-level run of the cut) and step 5 (both faults).
   * - DR6
     - A CI budget stated as 60 of 120 minutes on 8 cores is about 240 minutes on 2 cores,
       and it counted about 65 transients where the rows need about 200 to 290.
     - medium
     - The budget is counted in core-minutes over all of ``.ci/run``; cp1db brackets and
       then bisects in at most 8 levels; the run counts are fixed after one extracted
       15 ns transient is timed; the first whole run is timed on 2 cores (limits tightened
       by DR15 and DR21).
     - ``.ci/run`` prints its wall time on every run; the timed extracted transient and
       the counts: not built yet: step 5.
   * - DR7
     - ``.sp``, ``.ac`` and ``.op`` linearise at the DC point, so an s11 row that asks for
       a driven LO, and a dc_power taken from ``.op``, would be measured under conditions
       that the rows do not state.
     - medium
     - The locked s11 row states small-signal with the LO port at its DC bias; dc_power is
       the mean core-supply power over the conv transient with the LO at 0 dBm
       (``conv.dc_mw``). No limit changed.
     - The locked rows s11 and dc_power in ``signoff/frontend_diff.limits.toml`` state
       these conditions. The benches that measure them: not built yet: step 4.
   * - DR8
     - A tuned node at 24 GHz holds about 214 fF (Lb) to 293 fF (La); 20 fF of wiring
       costs about 1.3 dB at Lb and 0.6 dB at La, so a prediction without layout
       parasitics starts about 2 dB off against a 1.5 dB gain_prediction limit.
     - high
     - The prove bench reads each tuned node's capacitance from the extracted netlist and
       annotates the prediction with it and with the inductor model; it also prints the
       unannotated error and that of a typical-table, ideal-inductor prediction.
     - Not built yet: step 4 (prediction and prove bench) and step 5 (annotation from the
       extracted netlist).
   * - DR9
     - Magic counts each spiral's metal over its Metal1 shield as wiring capacitance
       (estimated 20 to 30 fF a spiral) while our netlist kept that capacitance inside the
       inductor subcircuit, so with eight spirals our extracted netlist could hold less than
       half of Magic's capacitance.
     - medium
     - Winding, oxide-to-shield and lead capacitances of each spiral go into the
       extracted netlist as ordinary capacitors. The inductor subcircuits carry the same
       capacitances for the schematic (switch ``caps=1``, the default, so a schematic
       simulation sees the coil's own capacitance), and the extracted netlist sets
       ``caps=0`` on each coil, so nothing is counted twice.
     - Cell ``spiral_la`` in ``signoff run`` (2026-12-22): its netlist from ``make
       extracted`` carries the winding and oxide capacitances as plain capacitors and holds
       65.27 fF of wiring against Magic's 51.49 fF (ratio 1.27; ``doc/inductors.md``), and
       pex passes. The model's capacitances are checked by ``tests/test_inductor.py``
       (Sakurai and Tamaru's expression evaluated step by step, self-resonance against the
       lumped formula), the wrapper
       by ``tests/test_spiral_extract.py``, the switch by ``tests/test_coil_caps.py``; with it,
       ``spiral_la`` and ``spiral_diff`` hold the same wiring capacitance as before (77.24 and
       52.71 fF, ``signoff run --only drc,lvs,pex``, 2026-12-23). Not built yet: step 5
       (whole extraction).
   * - DR10
     - A first-cut input current of 0.5 mA a side gives gm about 19 mS, an input resistance
       about 26 ohm and S11 about -10 dB at tt; the match needs about 0.26 mA, where Nx = 4
       runs near 1 mA/um^2 and fT about 67 GHz (60 GHz at slow_cold), so the input pair
       cannot be moved to its fT peak.
     - high
     - Input pair at 0.26 mA at 27 C, rising with absolute temperature, Nx = 4; the fT-peak
       study applies to the second stage and the buffers.
     - Bench ``input_op`` prints ``ic_ma`` at the five corners (``signoff run``). fT of the
       pair at 0.26 mA from ``tables/hbt/`` by ``dibas findings``: 70.2 GHz at tt, least
       46.9 GHz at ss_125_1v08; at the PTAT current least 58.7 GHz
       (``doc/characterisation.md``); the table's fT is checked against
       gm / (2 pi (Cpi + Cmu)) at the pair's 1 mA/um^2 by ``tests/test_hbt_table.py``.
   * - DR11
     - The landed input stage with a stacked NMOS cascode (w 2 um, ng 2, gate at 1.05 V)
       leaves the input HBT at VCE 0.112 V at slow_hot to 0.258 V at fast_cold (0.185 V at
       tt, extracted cell, five corners), because the cascode needs VGS 0.79 to 0.94 V;
       the collector junction is then forward-biased by 0.5 to 0.8 V.
     - high
     - The cascode is AC-coupled instead of stacked: the HBT collector is fed from VDD
       through a coil, a coupling capacitor carries the signal to the NMOS source, which
       returns to VSS through a second coil, so the HBT keeps VCE near VDD.
     - Project rows ``input_vce`` (>= 0.25 V) and ``input_vbc`` (<= 0 V), bench
       ``input_op``, five corners in ``signoff run``. Both fail on the stacked cell and
       held the stacked cell (``input_vce`` 0.112 V at slow_hot, ``input_vbc`` +0.690 V at
       slow_cold). The AC-coupled cascode is built (``xschem/input_stage.sch``): on the
       schematic ``input_vce`` reads at least 1.078 V and ``input_vbc`` at most -0.235 V
       (``signoff run signoff/frontend_diff.toml --only spec``, 2026-12-23); both stay listed
       only because the layout is not redrawn yet.
   * - DR12
     - ngspice holds the 50 ohm source at the circuit temperature (398 K at 125 C), so a
       printed NF of 5.4 dB (F - 1 = 2.47) is 6.4 dB referred to 290 K (F - 1 = 3.39): the
       noise_figure row passes while the LNA misses it by 0.9 dB. A pad check on the
       simulated figure reads 6.02 dB at any temperature and cannot show it.
     - high
     - The noise bench and DIBAS refer F to 290 K: F = 1 + (F_sim - 1) T/290, T the
       circuit temperature in kelvin; the pad check runs at 27 C and at 125 C.
     - Study ``studies/noise_source_temperature/`` (``pad.sp``, ngspice 45, one thread):
       a matched 6.02 dB pad prints ``nf_sim_db`` 6.02 dB at 27 C and at 125 C, and
       ``nf_290k_db`` 6.13 dB at 27 C and 7.09 dB at 125 C. ``benches/input_noise.sp`` and
       ``dibas predict`` refer F to 290 K; ``tests/test_input_benches.py`` runs the pad (6.13
       and 7.09 dB) and a bare source (0 dB) through the bench, and
       ``tests/test_stage_input.py::test_pad_noise_referred_to_290k`` through DIBAS's solver.
       The LNA's own noise bench: not built yet.
   * - DR13
     - The extracted netlist gives each spiral only the inductance of its turns: a 50 um
       long, 5 um wide, 3 um thick TopMetal2 lead adds 30.8 pH to a 150 pH single-ended
       spiral (Grover/Greenhouse straight-bar partial self-inductance), so a load tuned to
       24 GHz resonates at 21.9 GHz and, at a loaded Q of 8, loses 5.1 dB at 24 GHz, in each
       of two stages; the lead also adds about 0.17 ohm at 24 GHz (skin depth 0.59 um).
       ``check-spirals`` compares only turns, width, spacing and span, so it passes.
     - high
     - Series L and R are computed by DIBAS for the full drawn path from the device node
       through leads and rail to the differential AC ground, written into the extracted
       netlist and used when sizing retunes the loads; ``check-spirals`` lists every lead's
       length and width.
     - ``dibas.coils.model.lead`` gives the leads' series L and R from the filament solve
       of the spiral with and without them (at DC against the Greenhouse sum within 2 %,
       ``tests/test_inductor.py::test_a_leads_l_against_the_greenhouse_sum``); ``make
       extracted`` puts spiral_la's two 20 um leads into the ``inductor2`` instance as
       ``l_lead`` and ``r_lead`` (7.49 pH, 0.159 ohm at 24 GHz), because signoff's pex
       refuses L elements, and the R then follows the metal's corner
       (``tests/test_inductor.py::test_the_leads_l_and_r_add_in_the_subcircuit``,
       ``tests/test_spiral_extract.py``);
       ``dibas check-spirals`` prints each lead's length and width
       (``tests/test_check_spirals.py``). Not built yet: rails (no cell has one) and step 5
       (the whole extracted netlist).
   * - DR14
     - The spiral model's series R does not follow temperature, while TopMetal2's
       resistivity rises 3800 ppm/K (37 % from 27 to 125 C, 17 % where the skin effect sets
       R): a Q of 16 falls to about 13.7 at 125 C, two tuned loads can lose up to 3 dB at
       slow_hot, and the prediction, sharing the model, agrees with the wrong simulation.
     - high
     - The series R follows temperature; the TopMetal2 sheet resistance is a parameter
       (7.5 / 11 / 14.5 mohm/sq) used alike by the generated subcircuit and DIBAS (split
       into DC and skin parts by DR19).
     - ``models/inductors.spice`` (``dibas inductors``): every resistor of the fitted
       branch carries tc1 3.8e-3 and the factor ``rs_tm2`` / 11 mohm/sq (DR19, DR22);
       ``tests/test_inductor.py`` checks the all-DC Q against 16 / 1.372 at 125 C, la's Q at
       125 C against a solve at 1.3724 times the resistivity (within 3 %), and runs the
       subcircuit in ngspice at -40 and 125 C against the Python model (within 0.1 %).
       Not built yet: step 4 (pad check: 6.13 dB at 27 C, 7.09 dB at 125 C, see DR12).
   * - DR15
     - A budget of 150 core-minutes finishes in about 75 minutes on 2 cores, while CI must
       end within 60 minutes.
     - medium
     - At most 100 core-minutes for all of ``.ci/run`` (about 50 minutes on 2 cores); run
       counts fixed from the first timed extracted transient.
     - ``.ci/run`` prints its wall time on every run; the timed extracted transient and
       the whole run on 2 cores: not built yet: step 5.
   * - DR16
     - Four requirements had no place in the design: a run at the crossings that the
       specification's ranges allow, a rule against m= on our own subcircuits, this table
       in ``doc/design_review.rst``, and the split of test inputs into ``tests/cases/``
       and ``tests/fixtures/``.
     - medium
     - All four are part of the design's flow and verification.
     - This table; ``tests/cases/`` for our own test inputs; the m= rule (our subcircuits
       carry none). The crossings run: not built yet: step 5.
   * - DR17
     - Fold coils sized to the paper's Table I (610 pH each) give a tank Rp of about
       736 ohm (368 ohm at 305 pH) against a cascode source of 318 to 403 ohm, so the tank
       takes about a third of the signal and adds noise: the input stage alone at
       slow_hot gives 12.0 dB and NF 5.45 dB at 610 pH, 9.47 dB and 7.25 dB at 305 pH.
     - high
     - The tank is sized for a few kohm of Rp (1.5 nH each gave 13.95 dB and NF 4.41 dB);
       DIBAS carries the tank's noise and sizes for NF at slow_hot; a tank coil's
       self-resonance rule is 1.25 x 24 GHz, since its own capacitance is part of the tank.
     - The model holds both rules (``SRF_RATIO_TANK`` 1.25, ``SRF_RATIO`` 2.5) and
       ``dibas inductors`` states the largest L under each with its Q (580 and 933 pH for
       one and two turns at 1.25 x, ``doc/inductors.md``). ``dibas size --stage input`` sizes
       the fold and load tanks for their Rp at slow_hot with the coils' own capacitance in,
       within the 1.25 x rule (``doc/input_stage.md``, 2026-12-23); ``input_nf`` reads
       6.34 dB at slow_hot and stands listed.
   * - DR18
     - A stacked NMOS-on-NMOS second stage at 2.5 mA (both devices 25 um, gate 1.05 V)
       leaves VDS1 at 0.230 V against VDSsat 0.325 V at slow_hot (0.193 V against 0.281 V
       at slow_cold); the current falls to about 1.78 mA and gm/gds to 2.5 to 2.8.
     - high
     - The option is dropped; the second stage folds its cascode like the input stage;
       DIBAS refuses any option that breaks the headroom rule before ranking by gain.
     - Not built yet: step 4 (DIBAS headroom rule, second-stage cell and its VBC and
       VDS - VDSsat rows, see DR20).
   * - DR19
     - A single tc1 = 3.8e-3 on a series R fitted at 24 GHz gives 1.372 times R at 125 C,
       but with a 0.59 um skin depth in 3 um of metal R follows the square root of the
       resistivity (1.17 times): the model's Q at 125 C is 11.7 instead of 13.7, which costs
       the 610 pH stage 0.67 dB of gain and 0.45 dB of NF at slow_hot. The pad's figure at
       27 C referred to 290 K is not 6.02 dB either.
     - medium
     - The series R is a DC part (tc1 = 3.8e-3, linear in sheet resistance) plus a skin
       part (square root of resistivity and of sheet resistance). Q values 18.5 at -40 C,
       16 at 27 C, 13.7 at 125 C. The pad referred to 290 K reads 6.13 dB at 27 C and
       7.09 dB at 125 C (study ``studies/noise_source_temperature/``; the 6.11 and 7.07 dB
       quoted with the finding take F_sim - 1 as 2.98 instead of 3.00).
     - Superseded for the coils by DR22: the fitted branch obeys the solve's own law,
       Z(f, k) = k Z(f / k), exactly, which holds for any mix of DC and skin resistance
       (``tests/test_inductor.py::test_the_branch_follows_temperature_and_metal_as_the_solve_does``:
       an all-DC branch reads 16 / 1.372 at 125 C, la meets a solve at 1.3724 times the
       resistivity within 3 %). Not built yet: step 4 (pad check: 6.13 dB at 27 C, 7.09 dB
       at 125 C).
   * - DR20
     - With ``input_vbc`` allowed up to 0.5 V, a stacked 16 um cascode passes both headroom
       rows at every corner while its HBT sits at VCE 0.39 V and VBC +0.45 V at slow_cold,
       and no row holds the second stage or the reference.
     - medium
     - ``input_vbc`` is at most 0 V; the second stage and the reference get VBC and
       VDS - VDSsat rows with their cells.
     - Row ``input_vbc`` (max 0 V) on bench ``input_op`` at five corners;
       ``tests/test_input_op.py::test_bench_vbc_matches_lone_hbt`` and
       ``tests/test_input_op.py::test_bench_picks_worse_side`` (unequal sides, both
       orders); ``dibas size`` refuses an option past VBC 0 V or VDS - VDSsat 0.1 V at the slow
       corners before ranking
       (``tests/test_stage_input.py::test_headroom_just_past``); row ``input_vds_margin``
       holds at 0.393 V or more. The second-stage and reference rows: not built yet: step 4.
   * - DR21
     - 200 transients at 30 s fill the 100 core-minutes before install, layout, DRC, LVS,
       extraction and fault rebuilds; the locked rows fix about 145 of those runs; and
       steps that run on one core do not halve on 2 cores, so 20 serial core-minutes
       already bring the whole run to 60 minutes.
     - medium
     - Isolation runs hold LO tones only, all on a 1 GHz grid, so 1 ns of measuring
       window suffices; the whole-block runs of step 5 begin only after one extracted conv
       transient is timed at no more than 15 s and the serial steps at no more than 15
       core-minutes, both on 2 cores.
     - ``.ci/run`` prints its wall time on every run. The 1 ns isolation bench: not built
       yet: step 4; the timed extracted transient and serial steps: not built yet: step 5.
   * - DR22
     - A filament solve of the drawn la (w 20, s 2, d 63.81 um, one turn) gives 133 pH at
       DC, 123 pH and Q 30 at 24 GHz, where the model's closed forms gave 150 pH and Q 40.4:
       the current of a wide turn crowds to its inner edge and corners. A tank sized on the
       model resonates about 10 % high, and every gain and NF figure that rests on a wide
       coil is optimistic.
     - high
     - L and R come from the project's own filament solve (``dibas/coils/filament.py``,
       FastHenry's method), validated against exact values; the lumped branch is a ladder
       fitted to 210 solves, and a spiral whose branch is more than 3 % off a fresh solve
       at 22 to 26 GHz, -40 to 125 C and 7.5 to 14.5 mohm/sq is refused; the 10 % rule
       between closed forms and Greenhouse is gone. la is re-sized (w 20, d 75.79 um:
       150 pH, Q 32.1) and spiral_la re-signed.
     - ``tests/test_filament.py`` (bar R, Hoer and Love's bar L, Neumann's mutual, the round
       wire's Bessel solution at radius/skin depth 1, 3 and 10, Grover's loop, convergence
       of a one- and a two-turn spiral within 1 %); ``tests/test_coil_fit.py`` (the branch
       within 1.46 % of the fit set and 0.80 % of 50 held-out solves over 12.2 to 51.2 GHz,
       the four coils against fresh solves at 27 points, eight more spirals at nine, the
       table and the coefficients fresh); ``signoff run`` (2026-12-23): spiral_la passes
       drc, lvs and pex on the new size.
   * - DR24a
     - A turn cut through its full width (2.0 and 2.4 um gaps), or a stub left between
       two cuts, passed ``dibas check-spirals``: an open coil, signed off.
     - high
     - The check traces LA to LB through TopMetal2, TopVia2 and TopMetal1 inside the
       marker before it measures sizes: "open turn between LA and LB", and a stub as
       loose TopMetal2 joined to neither.
     - ``tests/test_check_defects_path.py::test_turn_cut_through_its_width_is_an_open_turn``,
       ``::test_stub_left_between_two_cuts_is_an_open_and_loose_metal``,
       ``::test_notch_in_a_turn_is_named_as_a_narrowed_turn``
   * - DR24b
     - Every TopVia2 cut at one end of a two-turn coil's underpass removed passed: an
       open coil.
     - high
     - Each underpass end, found from TopMetal1 under TopMetal2, must hold cuts: "no
       TopVia2 at the underpass end near LB".
     - ``tests/test_check_defects_path.py::test_underpass_end_without_its_vias_is_open``
   * - DR24c
     - One TopVia2 cut of four removed passed, while the model counts the cuts (R up
       about 2.5 %).
     - high
     - Each end holds the model's count of cuts, neither fewer nor more: "3 of 4 TopVia2
       cuts at the underpass end near LA".
     - ``tests/test_check_defects_path.py::test_one_cut_missing_at_an_underpass_end_fails``,
       ``::test_one_cut_too_many_at_an_underpass_end_fails``
   * - DR24d
     - LA and LB bridged by TopMetal2 on their leads outside the marker passed (the
       pairing took one net with both labels); a bridge across the gap inside it was
       reported as "drawn w".
     - high
     - LA and LB must be two nets outside the marker; inside it a piece that closes a
       loop is named a short.
     - ``tests/test_check_defects_path.py::test_leads_bridged_outside_the_marker_are_shorted``,
       ``::test_bridge_across_the_lead_gap_is_a_short``,
       ``::test_cut_where_the_underpass_crosses_a_turn_is_a_short``
   * - DR24e
     - A bump on a turn was reported as "drawn w" of the bump's length, not as extra
       metal.
     - high
     - Metal narrower than the turn is set apart before the sizes are measured and
       named: "extra TopMetal2 on a turn at x, y".
     - ``tests/test_check_defects_path.py::test_bump_on_a_turn_is_extra_metal``,
       ``::test_bump_one_grid_step_high_is_extra_metal``,
       ``::test_defects_are_found_on_a_turned_drawing``
   * - DR24f
     - A closed Metal2 ring under the turn passed: an eddy-current loop that lowers L
       and Q.
     - high
     - No closed loop on any metal from Metal1 to TopMetal1 under the marker, on one
       metal or through vias.
     - ``tests/test_check_defects_shield.py::test_metal2_ring_under_the_turn_fails``,
       ``::test_loop_closed_through_vias_fails``,
       ``::test_frame_bridged_on_metal2_fails``
   * - DR24g
     - Half of one sector's shield fingers deleted (1.44 um gaps where the slots are
       0.22 um) passed: the cover stayed above 70 %.
     - high
     - No slot under a turn wider than the drawn slot, and no fingers along a turn:
       "shield gap of 1.44 um under the right side".
     - ``tests/test_check_defects_shield.py::test_half_a_sector_of_fingers_deleted_fails``,
       ``::test_slot_at_and_just_over_the_drawn_slot``,
       ``::test_widest_gap_of_a_side_is_reported_in_either_order``,
       ``::test_fingers_along_the_turn_fail``
   * - DR24h
     - The shield moved, leaving 4 to 9 um of a turn's width over bare substrate,
       passed.
     - high
     - Each turn lies over the shield's outline along its whole length: "turn over bare
       substrate on the left side".
     - ``tests/test_check_defects_shield.py::test_shield_moved_leaves_turn_over_bare_substrate``,
       ``::test_shield_moved_by_its_overhang_and_a_grid_step_more``
   * - DR24i
     - The ptap under the shield's strap removed passed: the shield kept its VSS label
       but no tie to the substrate.
     - high
     - The shield's Metal1 net must reach Activ in pSD, outside NWell, through Cont:
       "shield not tied to a ptap".
     - ``tests/test_check_defects_shield.py::test_ptap_removed_fails``,
       ``::test_strap_cut_fails``, ``::test_missing_psd_layer_fails``
   * - DR25
     - Delta-VBE over rppd scales every mirrored current by R(tt, 27 C) / R(corner, T), 0.895
       at slow_hot and 1.116 at fast_cold, so a split set on ideal PTAT bias moves NF at
       slow_hot to 5.51 dB and ICP1dB at fast_cold to -25.09 dBm.
     - high
     - Every bench and DIBAS use the reference's law for mirrored currents.
     - The input stage's three benches and ``dibas predict`` bias on VT ln 8 over the kit's
       rppd (``doc/input_stage.md``, Bias); ``tests/test_input_op.py::test_currents_follow_the_law``
       at tt and 125 C (at slow_hot a listed miss: 16 % under the law, past the case's 15 % floor);
       ``input_bias_prediction`` holds within 1.95 % at the five corners (2026-12-23). The reference cell: not built yet.
   * - DR26
     - The coils' sheet resistance sat at its 11 mohm/sq target at every corner: a coil set
       that passes NF at slow_hot with target metal (5.35 dB) fails it with the slow
       corner's 14.5 mohm/sq (5.57 dB), and minimum metal moves ICP1dB at fast_cold.
     - high
     - ``rs_tm2`` follows the resistor section in force, in the subcircuit's default (read
       from rppd's sheet resistance, which the kit's corner sections set) and in DIBAS
       (``kit.rs_tm2``): 14.5 with res_wcs, 7.5 with res_bcs, 11 with res_typ; a crossing
       takes its resistor section's metal.
     - ``tests/test_coil_corner.py``: ngspice reads 14.5 / 7.5 / 11 mohm/sq at slow_hot,
       fast_cold and tt with nothing from the bench, 7.5 for slow devices with res_bcs, an
       instance's own value, the thresholds just either side, and a run without a resistor
       section fails; la in ``models/inductors.spice`` at slow_hot reads the model's R at
       14.5 mohm/sq and 125 C. ``dibas predict`` takes the same metal for each condition
       and meets ngspice's NF within 0.33 dB at slow_hot (``input_prove``, 2026-12-23);
       ``dibas crossings`` runs the input stage with each resistor section's metal against
       the opposite transistors (``doc/crossings.md``, 2026-12-23).
   * - DR29
     - The kit's inductor3 symbol orders its pins LA, LC (the tap), LB, substrate, and its
       format writes m=: a subcircuit declared LA LB LC SUB swaps tap and far end in every
       netlist from the symbol, which LVS never sees, and an m= reaches our own subcircuit.
     - high
     - ``.subckt inductor3 LA LC LB SUB`` in ``models/inductors.spice``; the drawn coil's
       pins lie LA, LC, LB from the lower left (the kit's deck numbers them by position);
       the netlist step strips the symbol's m=.
     - ``tests/test_coil_tapped.py::test_the_subcircuit_meets_the_pair_in_ngspice_and_its_pins_are_la_lc_lb``
       (LA against the tap reads Z11, a third of Z_diff, where a swapped declaration reads
       the whole coil); ``tests/test_check_tapped.py`` (a netlist with LA and LC swapped,
       a coil turned by 180 degrees); ``tests/test_coil_symbol.py`` (the kit's symbol through
       xschem and the netlist step: the line reads ``XL1 PLUS TAP MINUS VSS inductor3 ...``
       with its m=1 stripped, any other m= stops the build, and a model declared LA LB LC
       fails both readings); the kit's deck on drawn coils (``doc/inductors.md``,
       2026-12-23).
   * - DR30
     - The first-cut design's fold and load coils of 1.0 to 1.3 nH a side cannot be drawn:
       self-resonance caps a centre-tapped coil near 0.75 nH a side and a single-ended one
       of one or two turns near 0.85 nH under the 30 GHz rule.
     - high
     - DIBAS states the largest L each kind reaches under each rule with its Q and tank
       Rp, and the input stage is sized with coils inside that range (its sizing is not
       built yet).
     - ``dibas inductors`` (2026-12-23, ``doc/inductors.md``): under 1.25 x 24 GHz a
       two-turn centre-tapped coil reaches 775 pH a side (at the fitted range's d limit),
       single-ended spirals 580 pH (one turn) and 933 pH (two turns, port Q 5.1); the
       comparison for 300 pH to 1 nH a side. ``dibas size --stage input`` (2026-12-23) sizes
       every coil of the input stage from drawable centre-tapped coils inside the fitted
       range and its rule (fold coils 1301 pH differential, SRF >= 30 GHz), ranks them by
       tank Rp with their own capacitance, which the SPICE subcircuit now carries too, and
       ``tests/test_stage_input.py::test_self_resonance_just_past`` refuses a coil just past
       the rule.
   * - DR31
     - The model's turn-to-turn capacitance was a side-wall plate only: 1.5 epsilon per
       length for w 10, s 2 um where a 2-D panel solve of the section gives about 2.9, so
       the self-resonance read high and a tank coil could pass its rule falsely.
     - high
     - The capacitances come from the project's 2-D field solve of the drawn cross-sections
       (``dibas/coils/field.py``): each segment over the shield, turn to turn (3.04 epsilon
       for w 10, s 2 um) and the underpass's crossing.
     - ``tests/test_field.py`` (Sakurai and Tamaru's lone strip within 5 % inside its fit's
       range, the plate-and-fringe limit of a wide strip, convergence within 1 %, symmetry
       and signs of the matrix, refusals); ``tests/test_inductor.py`` (the model's C from
       the solve's pieces, the self-resonance against the lumped formula).
   * - DR32
     - With drawable coils and the reference's law, the first-cut design reads NF 6.71 dB
       (NMOS fold) and 6.32 dB (PMOS fold) at slow_hot.
     - high
     - DIBAS sizes the input stage for NF at slow_hot with drawable coils, ranks the PMOS
       fold, and a row out of reach stands listed after three recorded attempts.
     - ``dibas size --stage input`` (2026-12-23): the NMOS fold at 1.0 mA reads 6.34 dB in
       ngspice (6.01 dB predicted) against the input stage's 5.0 dB share; the PMOS fold,
       5.19 to 6.42 dB if built, is refused by the cascode's fT rule
       (``doc/input_stage.md``). First of the three attempts; ``input_nf`` stands in
       ``signoff/pending``.

Findings from the project's own runs
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 36 7 26 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - cover
   * - P1
     - Mohan's closed forms read one- and two-turn square spirals 8 to 16 % above
       Greenhouse's segment sum (which agrees with them within 6 % at four to eight turns
       and with Grover's formula for one loop), so the model's L of la and lb (Greenhouse
       -9.5 and -9.4 %) is probably about 9 % high and a tank sized with it tunes about
       1.2 GHz above 24 GHz; the 10 % agreement rule leaves Lc and Ld only narrow spirals
       (Q 6.5 and 13.0).
     - high
     - Fixed by DR22: the project's own filament solve agrees with the Greenhouse sum within
       2 % at DC, so the closed forms were the ones that read high; the model's branch now
       comes from the solve and the 10 % rule is gone. Lc and Ld are now single loops of
       w 9 um and two turns of w 6 um, Q 25.8 and 20.0 at 24 GHz.
     - ``tests/test_inductor.py::test_greenhouse_against_the_closed_forms_for_many_turns_and_grover_for_one``
       (the Greenhouse sum where the closed forms hold, and for one loop); DR22's tests;
       the table and lines of ``dibas inductors`` in ``doc/inductors.md``.
   * - P2
     - The flow named ``input_stage`` in both sub-Makefiles, every cell's Magic devices went
       to one ``build/gds/devices/`` folder, and every sizing file was asked for the input
       stage's keys, so a second cell's ``nmos.gds`` would replace the first's and the
       first cell would be assembled from the second's devices.
     - medium
     - The cells are a list (``CELL_NAMES``) with pattern rules, each cell draws into
       ``build/gds/CELL/devices/``, and each sizing file is checked against its own
       ``[instances]``, whose rows name their kit device (checked by ``dibas apply``
       against the schematic's symbol); a key that no instance takes is refused.
     - ``tests/test_cells_flow.py`` (the input stage and ``tests/cases/input_copy.toml``
       built in one ``make`` call, each netlist and device GDS holding its own Nx and
       width), ``tests/test_sizing.py`` (stray key, a second cell's keys, each device
       limit just past its edge), ``tests/test_apply.py`` (device against symbol).
   * - P3
     - Via stacks had one cut per level: each cross-coupling capacitor reached the opposite
       base through 37.49 ohm of wiring (52.55 ohm with the rppd head, below), against about
       11 ohm of C1 reactance at 24 GHz and 18 ohm of rb, and the cell was extracted with
       capacitance only, so no bench saw it.
     - high
     - RF wires are 2.5 um wide and change level through n x n via arrays sized from the
       rule deck (``Drawing.via_array``); the RF cells set ``parasitics = "rc"``. The C1
       path's wiring is now 1.82 ohm, EP to C1 1.87 ohm (was 5.97), area 1781.1 to
       2140.1 um^2. Magic's resistance network cannot place an npn13G2's terminals, so each
       base hangs behind the rppd's 15.06 ohm head contact in the extracted netlist:
       ``magic:rc_extraction`` in ``signoff/pending``.
     - ``tests/test_place.py`` (cut counts at 1.30, 1.72, 1.73 and 2.5 um, TopVia1 at
       2.095, 2.1 and 2.5 um); ``extract/path_resistance.py`` with
       ``tests/test_path_resistance.py``; the before and after runs in
       ``doc/input_stage.md`` (RF wiring and via arrays); ``signoff run`` pex with rc.
   * - P4
     - Bench ``input_op`` wrote the bias diode's Nx, the 0.26 mA reference and the 1.05 V
       cascode gate itself, so the Nx 8 size doubled its bias and a quarter-area build would
       not follow; it printed the mean of the two sides' currents, which hides a one-sided
       fault.
     - medium
     - The sizing file holds the benches' ideal bias in ``[bias]``; ``dibas params``
       writes sizes and bias as ``.param`` lines to ``cells/CELL_params.spice`` in
       ``make netlists``, signoff includes it through ``$cells``, so a second size brings its
       own; the bench prints ``ic_p_ma`` and ``ic_n_ma``.
     - ``tests/test_input_op.py``: no bench line repeats a size or bias value, a run without
       the params file or its ``[bias]`` fails, each side's current against the reference law,
       and Nx 4/1 in both orders (0.2401 and 0.0629 mA).
   * - P5
     - ``tests/test_input_op.py`` asserted ``vbc_max_v > 0``, which holds only while the
       input HBT saturates (the fix of DR11 would fail it), wrote the cascode's sizes itself
       and allowed 10 % (86 mV) on VGS.
     - medium
     - The sizes are read from ``cells/input_stage.spice``, VGS is held within 5 mV and VBC
       within 1 mV of a lone device, and the sign assertion is gone (a swapped sign misses
       the lone npn13G2 by far more).
     - ``tests/test_input_op.py``.
   * - P6
     - ``export PDK ?= ihp-sg13g2`` kept the machine's ``PDK=sky130A``, so xschem sourced
       another kit's menus and DRC files; ``.ci/run`` forced it as a work-around.
     - medium
     - Every Makefile forces ``PDK := ihp-sg13g2``; the work-around in ``.ci/run`` is gone,
       and the ngspice tests write their own ``.spiceinit`` and model lines.
     - ``tests/test_cells_flow.py`` (``PDK=nokit`` in the environment still reaches xschem
       and Magic as ``ihp-sg13g2``); ``tests/test_input_op.py`` runs with ``PDK=nokit``.
   * - P7
     - A new user met the prerequisites after the first command, 70 lines of Magic banners
       before the verdict, no pointer to the per-corner results, tracked files rewritten
       without a word, two silent minutes in ``make test``, and no picture of a layout,
       whose GDS is not committed.
     - low
     - README opens with the prerequisites and says what ``make`` prints and rewrites; the
       tools' output goes to logs under ``build/``; ``make test`` prints a line per fresh
       tt condition; ``make layout-figures`` draws ``doc/figures/layout_*.png`` with
       ``layout/figures.py``.
     - ``tests/test_layout_figures.py`` (the script refuses a missing, garbled or empty GDS
       and leaves no old PNG); a clean ``git status`` after ``make`` on a fresh clone.
   * - P8
     - ``xschem/input_stage.sch`` joined every device through ``lab_pin`` labels, so the
       cross-coupling and the cascode could not be seen.
     - low
     - Redrawn with the signal path as wires, labels only for ports and rails; the netlist
       is unchanged byte for byte; ``doc/figures/input_stage_schematic.png``
       (``xschem/figure.py``).
     - ``tests/test_schematics.py`` (no signal net joined by ``lab_pin``, no pin on an
       unnamed net); lvs of input_stage in ``signoff run``.
   * - P9
     - Documents quoted a study outside the project, out-of-date verdicts and targets that
       do not exist, gave the characterisation findings as prose, and left two floating
       1.3 fF nets of the extracted input stage unexplained.
     - low
     - Each figure names a run in the project or is dropped; the findings are a table; the
       floating nets are each rppd's body (0.5 x 10 um poly), which Magic keeps as a node
       of its own because the resistor is written with its terminals only, about 0.03 fF
       of coupling (``doc/input_stage.md``).
     - ``doc/characterisation.md``, ``doc/input_stage.md``; none by test.
