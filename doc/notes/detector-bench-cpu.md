# Detector bench: CPU of the trim search

The detector bench finds each mismatch sample's static phase error with a trim search of four to six runs, and took 8.16 to 8.85 CPU-minutes a corner in the last CI run. Two changes to the deck now end a run at 3.05 to 3.51 ns of simulated time at typ_1p20V_27C, where it ended at 5.7 to 6 ns. Measured side by side on this machine, the bench's CPU fell by 20 to 26%, short of the third that was aimed at. Every search, check and sample count is unchanged, and no sample's phase error moved by more than 2.2 ps.

## 1. What changed

Two changes were kept.

- Settled decisions end a run. Each run is stopped once the sampler's latch outputs lie within a tenth of the supply of their rails and late sits at the matching rail, provided the 200 ps latch reading has been taken. The decision is then read at that point instead of 1.7 ns after div_lag rises. The latch's tail stays on until the end of the run, so a latch driven to its rails cannot change its decision afterwards. A run that has not settled by the fixed read time is read there, as before, and may still end undecided. Runs now end 0.3 to 0.8 ns after the latch fires at typ_1p20V_27C, 0.2 to 0.6 ns at fast_1p26V_m40C and 0.5 to 1.3 ns at slow_1p14V_125C.
- The window opens 1.4 ns sooner. The ring's phases start from rest, each holding its level until its first own edge after time zero, and the last divider flop starts loaded (an initial condition, with its clear held off), so the retimers open the window on the first lead edge after the release. That edge comes 1.5 ns after the start, where the old deck's came 2.7 ns after the ring started. The sampler's hold pair is given its low state as an initial condition. At the operating point it balanced at its midpoint and fell about 1.8 ns later at typ_1p20V_27C, which would now be too close to the window.

Everything else, the search itself, its minimum of four runs, its secant and the bench's checks, is unchanged. The new initial conditions and the stop name nodes inside dffr and sampler (xfx.sa, xfx.sq, xsampler.hq, xsampler.hqb, xsampler.oa, xsampler.ob), as the capacitors' initial condition already did, so a drawn layout of either cell must keep those nets labelled. The window figures (window_middle_ps and clock_to_output_skew_ps) are read from the new first window.

## 2. Results

All figures are from the schematic. The "before" deck is the bench at the commit before this change. Each corner was run with `signoff sim signoff/nevlock.toml detector --corner CORNER -j 1` for the old and the new deck at the same time, one core each. The new deck's run finished 40 s (typ) and 90 s (slow) sooner, and the old one then ran alone, so the cpu_min columns favour the old deck. The table below gives the phase error of each sample at typ_1p20V_27C.

| sample | phase_error_ps before | after | change | runs before, after | cpu_min before, after |
|---|---|---|---|---|---|
| 1 | -18.38 | -18.43 | -0.05 | 4, 4 | 0.43, 0.28 |
| 2 | -14.71 | -13.85 | +0.86 | 4, 4 | 0.37, 0.30 |
| 3 | -10.25 | -8.20 | +2.05 | 4, 4 | 0.39, 0.28 |
| 4 | -13.39 | -13.62 | -0.23 | 4, 4 | 0.44, 0.32 |
| 5 | 15.80 | 15.81 | +0.01 | 4, 4 | 0.39, 0.32 |
| 6 | -15.19 | -15.31 | -0.12 | 5, 4 | 0.49, 0.47 |
| 7 | -22.65 | -22.73 | -0.08 | 4, 4 | 0.35, 0.33 |
| 8 | -14.09 | -13.43 | +0.66 | 4, 4 | 0.33, 0.29 |
| 9 | -13.49 | -12.64 | +0.85 | 4, 4 | 0.32, 0.27 |
| 10 | -12.15 | -12.41 | -0.26 | 4, 4 | 0.32, 0.32 |

The next table gives the same at slow_1p14V_125C, the corner where the latch regenerates slowest.

| sample | phase_error_ps before | after | change | runs before, after | cpu_min before, after |
|---|---|---|---|---|---|
| 1 | -29.83 | -29.73 | +0.10 | 6, 6 | 0.49, 0.38 |
| 2 | -13.62 | -12.29 | +1.33 | 4, 4 | 0.32, 0.24 |
| 3 | -0.94 | -1.12 | -0.18 | 4, 4 | 0.32, 0.24 |
| 4 | -14.64 | -12.52 | +2.12 | 5, 4 | 0.41, 0.23 |
| 5 | 31.17 | 31.53 | +0.36 | 4, 4 | 0.46, 0.24 |
| 6 | 3.07 | 3.63 | +0.56 | 6, 6 | 0.57, 0.41 |
| 7 | -17.66 | -18.11 | -0.45 | 4, 4 | 0.37, 0.32 |
| 8 | -8.46 | -8.11 | +0.35 | 6, 6 | 0.66, 0.38 |
| 9 | -8.77 | -8.49 | +0.28 | 4, 4 | 0.41, 0.26 |
| 10 | -13.58 | -13.88 | -0.30 | 4, 4 | 0.53, 0.31 |

The largest moves (typ sample 3, slow samples 2 and 4) are within the search's final bracket of 2 ps, in which decisions are set by the time step's error. The row figures are compared with the last CI run in the next table. The fast corner was run with the new deck only (`-j 2`).

| corner | last CI run, mean and 3σ | old deck here | new deck |
|---|---|---|---|
| typ_1p20V_27C | -11.9 ± 30.9 | -11.85 ± 30.92 | -11.48 ± 31.00 |
| slow_1p14V_125C | -7.3 ± 48.8 | -7.33 ± 48.78 | -6.91 ± 48.80 |
| fast_1p26V_m40C | -16.3 ± 25.5 | not run | -16.68 ± 25.80 |

No run of the new deck ended undecided. The settled stop was checked at slow_1p14V_125C on a copy of the deck that resumed every stopped run and read late at the old fixed time, run by hand in the sign-off's run folders of all ten samples. In all 46 runs both reads gave the same decision, and every read at the fixed time lay within 0.04 V of its rail.

## 3. CPU

The same deck's CPU for the same sample varied by up to 38% between runs here, with the load of other work on the machine, so the decks were compared in pairs. Each sample's deck before and after ran at the same time by hand on one core each, in copies of the sign-off's run folders, and the table below gives the ngspice CPU summed over ten samples.

| corner | before (CPU-s) | after (CPU-s) | change |
|---|---|---|---|
| typ_1p20V_27C, first pass | 209.3 | 168.3 | -20% |
| typ_1p20V_27C, second pass | 206.4 | 152.3 | -26% |
| slow_1p14V_125C | 233.2 | 174.0 | -25% |

The Newton iterations, which do not depend on the load, fell by about 30% (`rusage all` after every run, by hand, typ_1p20V_27C). They are given in the next table.

| sample | before, iterations (operating points) | after, iterations (operating points) |
|---|---|---|
| 1 | 5949 (1052), 4 runs | 4020 (1040), 4 runs |
| 5 | 5988 (1084), 4 runs | 4210 (1144), 4 runs |
| 6 | 7958 (1830), 5 runs | 4479 (1472), 4 runs |

The transient's iterations fell by 37 to 51%, but the operating points, solved again in every run with dynamic gmin stepping (260 to 370 iterations each), and the parse of about 1.4 s a sample did not change. In sample 5 after the change they were 3.5 s and 1.4 s of 14.2 CPU-s, while the transient took 9.3 s.

## 4. Tried and not kept

The following were measured on typ_1p20V_27C samples 1 and 6 by hand, against the old deck's figures (sample 1: window_middle_ps 10.63, phase error -18.68 ps from the deck's own reading).

- Window on the ring's first lead edge 0.7 ns after its start (the old ring start with the flop preloaded): window_middle_ps 15.92 and phase error -13.76 ps in sample 1. The taps have not settled from their start by then.
- Window lead edge 1.1 ns after the start: window_middle_ps moved by +0.45 and +2.71 ps and the phase error by +2.1 and +2.6 ps in samples 1 and 6. At 1.3 ns after the start the moves were under 0.5 ps and the iterations 4% fewer than at 1.5 ns, but the margin to the 1.1 ns case seemed too thin for the slow corner, so 1.5 ns was kept.
- Ring already running at time zero, with lag's first edge 1 ns sooner: the operating point took 357 iterations a run instead of 263, and the sample's iterations fell by only 3.5%.
- A 40 ps step limit in place of 20 ps: window_middle_ps moved by 3.4 ps and the phase error by 1.7 ps in sample 1, for about 3% less CPU.
- Operating point options: without noopiter the operating point took about 370 iterations instead of 260 (sample 1). With the window flops also given initial conditions, which makes the operating point unique, gminfactor 100 and 1000 changed its iterations by -27% to +28%, differently in each sample. None was kept.
- The latch's sign at the 200 ps reading as the decision: at typ_1p20V_27C it disagreed with the decision at readings of -2.8 and +6.4 mV, so the run is stopped on the settled outputs instead.
- A second secant after the third run: at slow_1p14V_125C the 200 ps latch readings balance 4 to 5 ps away from the decision's flip in the samples that take six runs (1, 6 and 8), so a secant on them lands short of the flip again. It was not built.

The search needs at least four runs, two of them for its first secant, and each run its own operating point, so the operating points and the parse now take about a third of the bench's CPU.
