# Loop bench: run time cut to fit CI

The first loop bench took 124 CPU-minutes at typ_1p20V_27C (47 minutes on the wall), 66 at slow_1p14V_125C and 90 at fast_1p26V_m40C, more than half of CI's whole budget. Most of it went to simulated time that no figure needed: two preset free runs and twelve cycles of the whole transistor loop, one after the other, a 1 us settling run whose spine driver set its time step, and a preset search of its own for the acquisition runs.

The bench now runs the following, with two workers:

| run | deck | simulated time | change |
|---|---|---|---|
| band choice | ring and taps | 27 ns per band, three or four bands | binary search over the bands instead of all eight |
| ring fit, divider timing | ring, taps, divider and next stages | 42 ns per code, 52 ns | 20 ps step limit instead of 10 ps |
| transistor run | whole transistor top | one 24 ns free run, then ten cycles from 14 ns | one preset run, divider released at 10 ns with the ring started from initial conditions |
| settling run | fitted ring, taps and divider | 0.8 us after its presets | spine driver left out, edges read from the model's phase node, hold shown from 0.6 to 0.8 us |
| acquisition runs (typ only) | settling deck | 0.5 us each | preset taken from the settling run's search |
| 600 MHz power run (typ only) | whole transistor top | 32 ns | code set by the fitted power law, no fit of its own |

The divider's reset is released at 10 ns rather than 40 ns. A free run of the whole top at typ_1p20V_27C, started from initial conditions, showed the ring's period at 1994.8, 2007.6, 2011.8 and 2013.2 ps around 2, 6, 10 and 14 ns against 2014.0 ps once settled, a time constant near 3.6 ns. The transistor divider's first edge comes about 4 ns after its release, so the reference starts near 14 ns, and the ring's remaining approach moves the first cycles' phase by about 1.4 ps. The free run's frequency, read before that edge, is printed for reference only; the frequency the run ran at is read from the transistor run itself.

The transistor run starts as soon as the ring fit and the reference path are known and has a worker to itself, and the behavioural runs follow one another on the other worker. The Verilator build of the logic is reused for runs with the same preset. Each run's CPU and wall time is printed. The whole transistor top costs about 4.5 CPU-s per simulated ns at the typical corner whatever the step limit, because the step is set by the truncation error on the ring's and divider's edges.

A settling run with a 100 ps step limit gave the same settling time (0.400 us), spur (−54.99 against −55.02 dBc) and offsets within 2 ps, but ran only about 10% faster, so the 40 ps limit was kept. It was raised to 100 ps later (Loop bench: step limit of the fitted-ring decks).

The bench's own time per corner, on this machine shared with other runs, two workers, schematic netlist of the landed design:

| corner | CPU minutes | minutes on the wall | transistor run (CPU min) | settling run (CPU min) | run |
|---|---|---|---|---|---|
| typ_1p20V_27C | 38.69 | 21.07 | 14.61 + 2.39 free run | 6.71, and 8.29 for the two acquisition runs | make lock-run |
| slow_1p14V_125C | 26.58 | 18.70 | 12.60 + 2.23 free run | 6.83 | signoff sim, before the change of initial conditions |
| fast_1p26V_m40C | 30.41 | 22.83 | 17.14 + 2.27 free run | 6.80 | signoff sim |

With the transistor preset taken from the settling search and 0.9 us acquisition runs, the bench took 24.62 CPU-minutes and 15.05 minutes on the wall at slow_1p14V_125C, and 51.71 CPU-minutes and 29.63 minutes on the wall at typ_1p20V_27C (signoff sim, merged design). At typ the two acquisition runs took 7.67 and 8.23 CPU-minutes and the 600 MHz power run 2.98, so the typical corner is over its 25 minutes on the wall. The acquisition runs are the part to shorten.

## Held start and a third worker

The transistor run now lets the ring and divider run free until 50 ns before its reference starts (doc/notes/loop-model-agreement.md), which adds about 30 ns of the whole top, 2 to 3 CPU-minutes a corner. The typical corner, which also runs the two acquisition runs and the N = 12 power run, takes a third worker, and the runs off the transistor run's path start at nice 5. In the whole CI run on a clean clone of 2809b4e the bench took 53.27, 27.28 and 37.70 CPU-minutes and 25.20, 19.09 and 27.01 minutes on the wall at typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C, with the transistor run alone at 15 to 20 CPU-minutes. The typical corner alone, on a machine shared with three helper runs, took 23.49 minutes on the wall (signoff sim on 4e60687).

## Truncation tolerance

ngspice lowers the truncation tolerance from 7 to 1 for the whole circuit once an XSPICE device is in ("Reducing trtol to 1 for xspice 'A' devices"), and the logic's d_cosim device is one. That is why the whole transistor top took about 4.5 CPU-s per simulated ns whatever its step limit: its steps were set by a truncation error seven times tighter than the oscillator and model benches' ring runs use. Hand runs of the first 30 ns of the transistor run's deck at fast_1p26V_m40C:

| setting | points accepted / rejected | Newton iterations | time | main period from 12 ns |
|---|---|---|---|---|
| trtol 1, 20 ps limit (as run) | 2418 / 818 | 12014 | 113 s | 2.01134 ns |
| trtol 1, 40 ps limit | 2275 / 962 | 12318 | 115 s | 2.01194 ns |
| trtol 7 (`set xtrtol=7`), 20 ps limit | 1575 / 72 | 6804 | 60 s | 2.01184 ns |

The period moved by 0.025% with trtol 7, less than the 0.030% a doubled step limit gave. The whole transistor top's decks (the free run, the transistor run and the N = 12 power run) now set xtrtol to 7. The behavioural settling and acquisition decks keep ngspice's choice. With it the transistor run took 8.02, 7.10 and 7.30 CPU-minutes at fast, slow and typ, and the bench 18.37, 16.04 and 29.26 CPU-minutes and 10.96, 9.70 and 11.51 minutes on the wall (signoff sim loop, one corner each, the three at once on an 8-core machine, commit 76b2714).

In the whole CI run on a clean clone of 8f3678c the loop bench took 33.92, 19.40 and 22.15 CPU-minutes and 19.09, 12.78 and 14.02 minutes on the wall at typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C, and the whole run 23.1 minutes on 8 cores and 136.6 CPU-minutes (user and system), against 37.5 minutes and 202.3 CPU-minutes on 2809b4e.
