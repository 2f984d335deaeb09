# Noise figure and the source temperature (DR12)

Noise figure is defined for a source at 290 K. In `.noise`, ngspice holds every resistor,
the 50 ohm source included, at the circuit temperature, so at a hot corner the source is
noisier than the definition allows and the printed NF is too low. `pad.sp` is the shortest
deck that shows it: a 50 ohm source, a matched T pad of 6.02 dB (series 50/3 ohm, shunt
200/3 ohm) and a noiseless 50 ohm load (`noisy=0`), with `.noise` at 24 GHz. No kit models.

The deck prints the simulated figure, NF = 10 log10(onoise^2 / (|Av|^2 4 k T Rs)), and the
figure referred to 290 K, F_290 = 1 + (F_sim - 1) T/290, with T the circuit temperature in
kelvin (read from the circuit through a B source on `temper`).

## Run

ngspice 45, one thread (`set num_threads=1` in the deck), in a scratch folder outside the
repository:

```
scratch=$(mktemp -d)
cp studies/noise_source_temperature/pad.sp "$scratch"
cd "$scratch"
ngspice -b pad.sp                  # 27 C (.options temp=27)
ngspice -b -D temp_c=125 pad.sp    # 125 C (option temp in .control)
```

## Printed figures

| temperature | temp_k | av | nf_sim_db | nf_290k_db |
|---|---|---|---|---|
| 27 C | 300.15 | 0.25 | 6.0206 | 6.13313 |
| 125 C | 398.15 | 0.25 | 6.0206 | 7.09167 |

The simulated figure is the pad's loss, 6.02 dB, at both temperatures: pad and source share
one temperature, so a pad check on the simulated figure cannot show the error. Referred to
290 K the pad reads 6.13 dB at 27 C and 7.09 dB at 125 C, as a real attenuator at that
temperature does. For this pad F_sim - 1 is 3.00 (a voltage ratio of 1/2), so
1 + 3.00 x 300.15/290 = 4.105 (6.13 dB) and 1 + 3.00 x 398.15/290 = 5.119 (7.09 dB); the
figures 6.11 and 7.07 dB quoted earlier for DR12 and DR19 take F_sim - 1 as 2.98 and are
0.02 dB low.

## What follows for the front-end

The noise bench of `frontend_diff` and DIBAS's NF prediction are not built yet.
Both must print the figure referred to 290 K, not the simulated one, and the bench's check
against this pad must run at 27 C (6.13 dB) and at 125 C (7.09 dB).
