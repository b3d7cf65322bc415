# Loop bench: CPU still over CI's budget

## Failure

At typ_1p20V_27C the loop bench took about 52 CPU-minutes, 32 at slow_1p14V_125C and 45 at fast_1p26V_m40C, and the typical corner had not finished after 90 minutes on the wall beside the other benches. CI's plan gives the loop bench 25 minutes on the wall at each corner, and this work aimed at 25 CPU-minutes at typ_1p20V_27C and 20 at the other corners.

## Where the time goes

The runs were timed with ngspice's `rusage` on the decks of the last CI run.

| deck | equations | finding |
|---|---|---|
| whole transistor top (transistor run, free runs, 600 MHz power run) | 5,574 | 92% of the time in device loads, 3.6 Newton iterations a time point, 22% of the points rejected, median step 14 ps under the 20 ps limit |
| settling top (settling and acquisition runs) | 2,352 | steps sit at the 40 ps limit between the reference cycle's edges, but the edge clusters carry the cost |

A 40 ps or 60 ps limit on the transistor run gave the same CPU per simulated ns as 20 ps (5.6 and 5.4 against 5.8 CPU-s per ns over its first 26 to 30 ns), and a 100 ps limit on the settling run about 6% less. The step limits were therefore kept, and the cuts below are in simulated time only.

CPU minutes also depend on the machine's load. The settling run cost 15.4 ms of CPU per accepted time point in the CI run and 21.5 ms in a run here while every core was busy, for the same deck.

## Cuts

Each cut ends a run earlier, so a run's waveform up to its new end is the old run's. The figures below were read again from the last CI run's waveforms cut at the new end, with the bench's own measurement code.

| run | before | now | figures at the new end |
|---|---|---|---|
| transistor top's free run | 26 ns | 18 ns | frequency and first feedback edge identical at all three corners |
| settling deck's preset runs | 38 ns | 34 ns | identical at all three corners |
| acquisition runs (typ only) | 0.9 us | 0.8 us | the same hunt (mean 129.000, 127.000 to 131.000, 16 cycles) in the upward run |
| settling run | 0.8 us | 0.6 us | locked at every corner, settling time one reference cycle earlier at two corners (table below) |

| corner | settling time (us) | final offset (ps) | offset span (ps) | frequency error (ppm) | spur (dBc) |
|---|---|---|---|---|---|
| typ_1p20V_27C, 0.8 us | 0.380 | −6.30 | 3.38 | 5.11 | −55.50 |
| typ_1p20V_27C, 0.6 us | 0.360 | −5.76 | 0.86 | −2.40 | −54.94 |
| slow_1p14V_125C, 0.8 us | 0.441 | 2.76 | 3.30 | 11.37 | −56.13 |
| slow_1p14V_125C, 0.6 us | 0.381 | 6.46 | 6.15 | 27.14 | −55.78 |
| fast_1p26V_m40C, 0.8 us | 0.360 | −6.52 | 2.88 | −10.16 | −55.66 |
| fast_1p26V_m40C, 0.6 us | 0.360 | −6.92 | 3.15 | −2.95 | −54.75 |

The settling time moves because its final mean is read over the run's last quarter, and the locked offset wanders by a few ps with the integral path's steps. The 0.6 us run still holds the 0.2 us lock window after the latest settling time seen.

The acquisition runs cannot end much sooner. The residual is read over a whole period of the hunt, and the first whole period ended with the third turn 33 and 35 reference cycles after the start (0.68 and 0.72 us) in the downward and upward runs at typ_1p20V_27C.

## Result

The bench now also runs the model bench's block measurement without its noise and temperature ends, for model_agreement. That costs 6.7 to 7.3 CPU-minutes a corner, 7.1 of which are the model's 40 ring runs.

| corner | CPU minutes | wall minutes | largest runs (CPU minutes) | run |
|---|---|---|---|---|
| typ_1p20V_27C | 58.33 | 35.65 | transistor run 16.02, acquisition 7.24 and 7.18, settling 7.32, model 7.33, divider timing 2.99, power 2.94 | signoff sim, two workers |
| typ_1p20V_27C | 58.40 | 58.86 | transistor run 18.40, acquisition 8.16 and 7.64, settling 6.18, model 6.50, power 2.67, divider timing 2.31 | signoff sim, one worker |
| slow_1p14V_125C | 31.99 | 35.30 | transistor run 10.85, settling 6.40, model 6.71, divider timing 2.63 | signoff sim, one worker |
| fast_1p26V_m40C | no figure | | the transistor top's free run found no operating point, and its transient operating point was stopped after 30.8 CPU-minutes | signoff sim, two workers |

The budget is not met. Ten cycles of the whole transistor top cost 11 to 16 CPU-minutes and more at the fast corner, the two acquisition runs about 14, the settling run 6 to 7 and the model's measurement 7, while every one of them feeds a row that this bench must judge.
