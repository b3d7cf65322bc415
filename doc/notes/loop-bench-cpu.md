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

## Acquisition end, divider timing start and fit start

The last whole CI run (commit 69efe37) gave the loop bench 25.9, 14.6 and 16.6 CPU-minutes at typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C, 57 in all against the plan's 34. Four cuts were kept.

| cut | what changed | saving, typ_1p20V_27C runs below |
|---|---|---|
| acquisition runs | the deck's control block reads the DAC code once a reference cycle, 15 ns after each reference edge, counts the hunt's turns as lock.hunt_centre does, and ends the run one cycle after the read that shows the third turn; a run with fewer turns goes on to 0.8 us | the upward run ended at 0.775 us, the downward run showed its third turn at its 39th read and ran to its end, so about 3% of one run |
| divider timing deck | the ring starts from the running ring's state that the transistor top uses (all ten phases), the deck takes an operating point in place of `uic`, and the divider is released at 4 ns in place of 40 ns; the deck stops 37 ns after the release, past div_half's fall after the second feedback edge | 82 to 41 ns simulated, 2.50 to 1.42 CPU-minutes |
| fit and band runs | the same ten-phase start in place of p0 and p5 alone, and the fit read after 10 ns in place of 25 ns | fit 1.11 to 0.69 CPU-minutes |
| logic builds | one Verilator build for each preset, shared by every run from it, so the transistor top's free run takes the settling search's first build | one build, about 15 CPU-s, at every corner |

### Acquisition end

The residual is read over the hunt's last whole period, from its third-last turn to its last, and a steady hunt has the same mean over every whole period. The upward deck of the baseline run below was run by hand with the new control block beside its own uncut waveform, with the bench's own reading of both:

| run | hunt mean, span, cycles, start | residual (LSB) | end | points |
|---|---|---|---|---|
| uncut, 0.8 us | 112.500, 110.250 to 114.750, 18, read 18 | 0.250 | 0.800 us | 18,508 |
| ended after the third turn | 112.500, 110.250 to 114.750, 18, read 18 | 0.250 | 0.775 us | 18,091 |

`stop when time > t` puts a breakpoint at t, so the steps after each read differ from the uncut run's and the cycle offsets moved by up to 1.3 ps, as a changed step limit moves them. The hunt and the residual did not move. The third turn came late in both baseline runs (at the 38th read of the upward run and at the end of the downward run), so the cut saves little, but a run whose hunt settles sooner now stops sooner. The control block has tests with a known code sequence in ngspice, rising and falling, a hunt of two turns that must run to its end and a held code that is no turn.

### Divider timing

The old deck started from `uic` with p0 and p5 set, so the control node charged from 0 V and the ring was still settling at the release. Its period read short, by 0.8% at slow_1p14V_125C. The new deck's ring runs from its operating point. The table gives the figures that the fitted models take (ps). The hand runs used the bench's control current at each corner.

| corner, deck | period | main to div_main | div_lead | div_lag | div_half | 20 to 80% rises |
|---|---|---|---|---|---|---|
| typ_1p20V_27C, old, bench on 8a0f046 | 2000.6 | 193.5 | −401.2 | 399.0 | 9009 to 10976 | 34, 33, 35 |
| typ_1p20V_27C, new, bench on 6f8ead0 | 2002.0 | 193.9 | −401.9 | 399.5 | 9008 to 10975 | 35, 33, 36 |
| slow_1p14V_125C, old, hand run | 1985.9 | 272.2 | −400.8 | 395.4 | 8978 to 10920 | 46, 45, 47 |
| slow_1p14V_125C, new, hand run | 2001.6 | 272.0 | −403.4 | 398.5 | 9010 to 10957 | 45, 45, 47 |
| fast_1p26V_m40C, old, hand run | 2002.4 | 144.2 | −400.8 | 400.3 | 9005 to 10983 | 27, 26, 29 |
| fast_1p26V_m40C, new, hand run | 2002.7 | 144.2 | −401.5 | 400.4 | 9005 to 10983 | 27, 26, 29 |

The operating point converged at all three corners. The edge places moved by about 3 ps at most, and div_half's edges by a fraction of a period as the period moved.

### Fit start

With all ten phases set, the ring's mean frequency over the fit's window (five periods at 300 MHz) read after 10 ns lay within 0.005% of the reading after 25 ns in the same runs, at codes 0, 128 and 255 and at all three corners (hand runs, schematic). The old start was still settling at 25 ns, where it read 0.020 to 0.024% above the new start at typ_1p20V_27C. The ring fit moved from f0 503.32 MHz and slope 0.784 to 503.24 MHz and 0.785 at typ_1p20V_27C.

### Looked at and not kept

| idea | finding | why not kept |
|---|---|---|
| the transistor run's reference a divider period sooner, predicted from ring periods after the first feedback edge | while the reference is held, the pump kicks the control node at each feedback edge (0.6281 to 0.6302 V), and the main tap's period rises to 2025 ps and recovers over about 10 ns (baseline run's waveform, typ_1p20V_27C) | a prediction from eight periods after the edge would miss by about 26 ps against the 50 ps that the first offset may miss by; about 8% of the run |
| `reltol=2e-3` | transistor top's free run 56.5 against 52.4 CPU-s, 939 against 957 points; settling deck's free run 18.3 against 18.7 CPU-s, 592 against 663 points (hand runs side by side, typ_1p20V_27C, load about 3) | no saving |
| the divider timing read from the transistor top's free run | that run would need about 29 ns more of the whole top, at about 4 CPU-s a ns here | about the new deck's own cost |
| fewer workers | not measured, since other benches shared the machine throughout | |

### Runs

All runs are `signoff sim signoff/nevlock.toml loop --corner C`, schematic with the fitted ring in the settling and acquisition runs, on a machine that other benches shared. The 1-minute load is given at the start, the middle and the end. The deck of the transistor run at typ_1p20V_27C was the same in both runs there (preset 111.750, every figure equal), and it took 13.68 and 12.04 CPU-minutes, so the load alone made about 12% of the difference between the two totals.

| corner | commit | load | cpu_min | wall_min | check | acquisition up, down | settle | divider timing | fit | power (N = 12) | transistor free run | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 8a0f046 | 1.7, 5.8, 3.6 | 51.71 | 20.96 | 13.68 | 9.69, 8.49 | 6.83 | 2.50 | 1.11 | 1.93 | 1.21 | 0.92 |
| typ_1p20V_27C | 6f8ead0 | 2.8, 6.1, 2.8 | 43.06 | 16.92 | 12.04 | 7.69, 7.86 | 5.70 | 1.42 | 0.69 | 1.91 | 0.96 | 0.75 |
| slow_1p14V_125C | 6f8ead0 | 2.9, 5.0, 3.9 | 23.89 | 15.72 | 12.18 | | 4.96 | 1.40 | 0.70 | | 1.00 | 0.98 |
| fast_1p26V_m40C | 6f8ead0 | 1.5, 2.2, 1.0 | 27.88 | 17.74 | 13.20 | | 6.44 | 1.88 | 0.91 | | 1.61 | 0.73 |

The figures of the same runs, with the CI run on 69efe37 at the other two corners (1/256 LSB locked step, so the settling run's figures there differ by more than these cuts):

| figure | typ, 8a0f046 | typ, 6f8ead0 | slow, CI 69efe37 | slow, 6f8ead0 | fast, CI 69efe37 | fast, 6f8ead0 |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| settle_us | 0.360 | 0.360 | 0.361 | 0.401 | 0.300 | 0.300 |
| spur_dbc, settling / transistor run | −63.67 / −44.01 | −63.77 / −44.01 | −54.60 / −47.14 | −58.19 / −47.14 | −66.63 / −43.97 | −61.65 / −43.97 |
| power_mw (N = 10 / N = 12) | 8.328 / 8.834 | 8.328 / 8.840 | 7.175 | 7.175 | 9.353 | 9.353 |
| model_error_pct | 4.1 | 4.1 | 7.0 | 7.0 | 4.0 | 4.0 |
| transistor_ratio | 0.778 | 0.778 | 0.799 | 0.799 | 0.763 | 0.763 |
| acquire_residual_lsb | 0.250 | 0.250 | not run | not run | not run | not run |

The settling search's lock code moved from 112.250 to 112.375 at typ_1p20V_27C with the new divider timing, so the acquisition presets moved with it, and both residuals stayed at 0.250 LSB.

### What is left

The budget is not met. These runs took 94.8 CPU-minutes for the three corners on this machine, where the baseline at typ_1p20V_27C took twice the CI run's figure. The cuts save about 2 CPU-minutes at typ_1p20V_27C and 1.5 at each other corner on this machine's figures (divider timing 0.85 to 1.1, fit about 0.4, one build 0.25, the upward acquisition run 0.2), which would be roughly 2.5 of the CI run's 57 if the machines scale alike. That is an estimate, since no CI run was made. The transistor run (12 to 13 CPU-minutes here at every corner), the two acquisition runs (15.6 here) and the settling run (5.0 to 6.4 here) hold about three quarters of the bench, and each feeds a row. Their step limits, the transistor top's truncation tolerance, `reltol` and the settling deck's truncation tolerance have all been tried without a saving that kept the figures.

## The floor on this machine

The whole CI run on fd1ccea gave the loop bench 52.94 CPU-minutes at typ_1p20V_27C. The same bench on 12586ae (no circuit or bench change since fd1ccea), run alone with its three workers on an otherwise idle machine, took 38.85 CPU-minutes and 15.6 minutes on the wall, and the model bench at typ_1p20V_27C alone took 5.01 against 8.63 in that CI run. Every run of the bench cost 1.2 to 1.5 times less than in the CI run.

| run at typ_1p20V_27C | CI run on fd1ccea | alone on 12586ae |
|---|---|---|
| transistor run (check deck) | 14.84 | 11.08 |
| acquisition up, down | 9.56, 8.95 | 6.94, 6.96 |
| settling run | 7.12 | 5.04 |
| power run at N = 12 | 2.07 | 1.48 |
| divider timing | 1.85 | 1.28 |
| transistor free run | 1.36 | 0.94 |
| the other runs, the logic builds and the script | 7.19 | 5.13 |
| whole bench | 52.94 | 38.85 |

The rows that the bench judges need, at every corner, one transistor run of ten reference cycles and one settling run. Alone on this machine those two cost about 16 CPU-minutes a corner, 48 for the three, against the aim of 34 for the whole bench. The aim can therefore not be met on this machine by cutting the other runs, and the transistor and settling runs' step limits and tolerances were tried before (sections above and Loop bench: step limit of the fitted-ring decks).

### Where a time point goes

A profile of a settling preset deck (ngspice 45 under perf, typ_1p20V_27C) puts 53% of the time in the PSP model's evaluation and another 15% in the mathematics library's pow, log and exp that it calls, so about 70% is device evaluation. The settling top holds 632 MOSFETs (the DAC 269, detector 120, reference buffer 108, sampler 53, bias 40, pump 38), the whole transistor top 1470 (divider 520, DAC 269, ring 219, detector 120, reference buffer 108, taps 91, sampler 53, bias 40, pump 38, clock buffer 8). Each MOSFET costs about 7 to 10 us of CPU an iteration here, and both tops take 3 to 4 Newton iterations a time point.

| deck, typ_1p20V_27C | time points accepted, rejected | Newton iterations | CPU-s |
|---|---|---|---|
| settling preset deck, 34 ns | 571, 105 | 2058 in the transient, 2262 in the operating point | 23.3 |
| transistor free run, 18 ns | 946, 11 | 3827 in the transient, 909 in the operating point | 59.9 |

The settling run takes about 446 time points a reference cycle: about 120 around the reference's rise, 135 around its fall and the logic clock's edges, and 130 at the 100 ps limit between them.

### Looked at and not kept

Hand runs of single decks, typ_1p20V_27C, schematic, commit 12586ae.

| idea | finding | why not kept |
|---|---|---|
| looser Newton tolerances on the transistor free run (abstol 1e-10 with vntol 1e-5, abstol 1e-9, vntol 1e-4, reltol 3e-3) | 3666 to 3743 iterations against 3827, 65.3 to 72.2 CPU-s against 66.3 (five decks side by side) | no saving |
| the operating point from a saved solution (`.nodeset` on all 409 named nodes) | 32 iterations and 0.35 s in place of 2280 and 11.3 s on the deck that the solution came from, but 2311 iterations on the upward acquisition run's start deck, whose DAC code differs by 6 LSB | helps only a deck that repeats itself exactly |
| static gmin stepping (gminsteps=20) or source stepping alone | 1538 iterations and 8.0 s; source stepping failed and its fall-back gave no solution | a 30% saving on an operating point that is 3% of a long run |
| the transient operating point (`optran` with a 1 or 5 ns supply ramp) | 350 to 400 CPU-s with no solution written | much slower |

### Runs beside each other

Copies of the settling preset deck run at once took, each:

| copies | CPU-s of each copy |
|---|---|
| 1 | 20.9 to 23.6 |
| 2 | 22.2 and 23.1 |
| 4 | 24.2 to 25.9 |
| 8 | 25.5 to 29.0 |

CI therefore starts a quarter of the cores as sign-off jobs in place of three eighths, two on 8 cores, while the loop bench keeps its own workers, since it sets the run's time on the wall.
