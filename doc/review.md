# Review table

Each finding of the design review (`../shared/design-review.md` in the planning material,
DR1 to DR10) with the test or run that covers it, or the step of the plan that will.

| finding | covered by |
|---|---|
| DR1 resistor-from-VDD reference spreads the bias | not covered yet: the constant-gm reference is step 4 (cell bias_reference); the input_op bench uses an ideal PTAT source meanwhile |
| DR2 gate biases from dividers on VDD | not covered yet: replica gate biases come with the reference (step 4); input_op's VG is an ideal source, stated in `docs/input_stage.md` |
| DR3 NMOS cascode too slow at slow_cold | partly: `input_op` prints the cascode VGS at all five corners (0.79 to 0.94 V, `docs/input_stage.md`); the fT against VGS tables are step 2 |
| DR4 one input HBT at quarter area may pass S11 | not covered yet: the faults hbt_quarter_area and hbt_quarter_area_pair are step 5 |
| DR5 opening LOP barely changes conversion gain | not covered yet: step 4 (schematic-level run) and step 5 (faults) |
| DR6 CI budget in core-minutes | `.ci/run` prints its wall time; the whole flow's budget is checked from step 5 on |
| DR7 s11 and dc_power conditions | the locked rows state them; the benches come in step 4 |
| DR8 prediction ignores layout parasitics | not covered yet: the prove bench is step 4 and 5 |
| DR9 own extracted netlist and Magic's capacitance | not covered yet: step 3 checks the ratio on one spiral cell |
| DR10 input budget against the match | partly: input_stage is sized Nx = 4 at about 0.26 mA a side (`docs/input_stage.md`); the fT of the pair at that current is step 2 |
