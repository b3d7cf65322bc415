# Loop bench: CPU still over CI's budget

## Failure

At typ_1p20V_27C the loop bench took about 52 CPU-minutes, 32 at slow_1p14V_125C and 45 at fast_1p26V_m40C, and the typical corner had not finished after 90 minutes on the wall beside the other benches. CI's plan gives the loop bench 25 minutes on the wall at each corner, and this work aimed at 25 CPU-minutes at typ_1p20V_27C and 20 at the other corners.

## Where the time goes

The runs were timed with ngspice's `rusage` on the decks of the last CI run.

| deck | equations | finding |
|---|---|---|
| whole transistor top (transistor run, free runs, 600 MHz power run) | 5,574 | 92% of the time in device loads, 3.6 Newton iterations a time point, 22% of the points rejected, median step 14 ps under the 20 ps limit |
| settling top (settling and acquisition runs) | 2,352 | steps sat at the 40 ps limit between the reference cycle's edges, but the edge clusters carry the cost |

A 40 ps or 60 ps limit on the transistor run gave the same CPU per simulated ns as 20 ps (5.6 and 5.4 against 5.8 CPU-s per ns over its first 26 to 30 ns), and a 100 ps limit on the settling run about 6% less. The step limits were therefore kept, and the cuts below are in simulated time only. Later side-by-side runs of the settling and acquisition decks found 100 ps about 19% cheaper with the same figures, and the fitted-ring decks now run at 100 ps (Loop bench: step limit of the fitted-ring decks).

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

## The model's prediction measured alone

The phase-step prediction reads only the ring's local slope at the transistor run's band and code, the pump's Ich and I_ctl, and the detector sweep's gain, offsets and averages. The bench therefore no longer runs the model bench's block measurement. It runs the DAC's currents at the model bench's five codes, the ring at the transistor run's band and the two listed codes either side of its code (the pair that the model's local slope reads), the pump, and the detector sweep without the sampler's threshold search. The code nearer mid-code runs first from the model bench's rough guess and the other from a guess scaled off that reading, as the model bench's tuning table runs them. ngspice makes a one-value list a scalar, which the ring deck cannot index, so the model bench's ring session pads a lone point with a second of three time steps whose reading it drops.

The transistor run's codes were 127.750, 171.625 and 155 to 156 at typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C, so the pairs were codes 64 and 128 at typ and 128 and 192 at the other two. With code 128 in the pair, every reading is the model bench's own. The model bench's measurement without its noise and temperature ends was run by hand beside the new one on the bench's own transistor runs (commit aeca5af, schematic, hand runs on a machine shared with other benches, load 4 to 7):

| corner | whole measurement (CPU min) | prediction alone (CPU min) | model_error_pct, whole | model_error_pct, alone |
|---|---|---|---|---|
| slow_1p14V_125C | 3.39 (40 ring points 2.38, detector with threshold 0.94) | 0.94 (4 ring points 0.31, detector 0.54) | 1.087 | 1.087 |
| typ_1p20V_27C | 3.52 (40 ring points 2.71, detector with threshold 0.73) | 0.79 (4 ring points 0.23, detector 0.49) | 1.584 | 1.584 |

The ring readings at the pair, the pump's currents and the detector sweep's points were equal to every printed digit. Only the model's own lock code, which the bench prints and no row reads, moved (131.73 against 132.14 at typ_1p20V_27C), since it is now read from the pair rather than from every code of the band. A first version ran both codes from the rough guess in one session. Its upper code at slow_1p14V_125C read 0.033% above the model bench's reading, which moved model_error_pct from 1.09 to 1.36%, so the model bench's plan was kept.

The whole measurement cost 3.4 CPU-minutes in these runs, not the 6.7 to 7.3 of the table above, so the cut saves about 2.5 CPU-minutes a corner, 7 to 8 over the three corners.

## Cuts looked at and not kept

| run | finding | why not kept |
|---|---|---|
| acquisition runs (typ only) | cut at earlier ends, the waveforms gave the same hunt (mean 128.000, 126.000 to 130.000, 16 cycles) down to 37 of 40 cycles in the upward run and 35 in the downward run | at most 5 cycles of 41.5 simulated, about 1.7 of the 20.6 CPU-minutes the two runs took; a fixed end would hold only for these runs, and an end decided inside the run needs the hunt's turns read by ngspice's control language |
| divider timing | the same figures down to an end at 75 ns at typ_1p20V_27C and 76 ns at slow_1p14V_125C, against 82 ns | at most 6 ns, about 0.2 CPU-minutes a corner; the ring started from its initial conditions at about 25 and 30 ns and was still settling at the divider's release at 40 ns (main's period 1997.4 ps at 39 ns against 2000.2 ps read), so the release can't come earlier |
| settling deck at truncation tolerance 7 (`set xtrtol=7`) | 16,416 accepted points against 19,466 at slow_1p14V_125C | the figures moved: first offset 239.9 against 247.8 ps, frequency error +14.31 against -2.33 ppm, offset span 5.62 against 2.60 ps |

## Runs at a seventh and 1/256 LSB

The bench's own time in the runs of Loop: the model's phase step against the transistor run's, section At a seventh of the control current and 1/256 LSB, made beside other benches on a machine with a load of 4 to 7, is given below. The transistor run alone took 13 to 15 CPU-minutes against 7.1 to 8.0 in the quieter runs above, so these figures can't be set against the whole CI run's.

| corner | commit | workers | CPU minutes | minutes on the wall | largest runs (CPU minutes) |
|---|---|---|---|---|---|
| typ_1p20V_27C | ea0d682 | 2 (LOOP_WORKERS) | 54.28 | 30.46 | transistor run 13.85, acquisition 10.04 and 10.61, settling 6.52, divider timing 2.77, power 2.02, model 0.66 |
| slow_1p14V_125C | ea0d682 | 2 (LOOP_WORKERS) | 30.28 | 19.01 | transistor run 13.18, settling 7.13, divider timing 3.09, model 0.55 |
| fast_1p26V_m40C | aeca5af | 1 | 33.71 | 33.79 | transistor run 15.24, settling 8.68, divider timing 3.57, model 0.97 |

The bench now takes its worker count from the cores it is given. The sign-off runs a command bench with OMP_NUM_THREADS=1, so under signoff sim and in CI it runs one worker at every corner, and its minutes on the wall come near its CPU minutes, as at fast_1p26V_m40C above.
