# Detector bench: run time of the trim search

A first deck with the whole divider took about 110 CPU-s for each 27 ns run at the typical corner, of which the operating point took 25 s, so a search of ten runs would have taken about 20 CPU-minutes a sample. The bench now drives the retimers (divider_retime, the divider's own cell) from a copy of the last flop loaded before the first lag edge, so that the window opens on the ring's second lead edge and a run ends after 6 ns. The counter's four flop clocks are kept on cnt as a fixed load.

The sampler's capacitors are given the precharged level as the transient's initial condition, because the first window after the release is the one read. Left at the operating point, they would sit wherever their switches' leakage puts them.

## Where the time went

With the window run in place, a bisection of eight runs took 1.5 to 2.4 CPU-minutes a sample, about twice the one CPU-minute a sample aimed at. ngspice's own accounting (`rusage all`) of two runs of mismatch sample 1 at typ_1p20V_27C gave the split below, in CPU seconds a run on a loaded machine.

| part                                       | s a run    |
|--------------------------------------------|------------|
| parsing and subcircuit expansion           | 2.2 to 2.7 |
| operating point (dynamic gmin stepping)    | 1.9 to 2.5 |
| transient, 6 ns, 493 time points           | 9.7 to 12  |

The kit's mismatch corners give every transistor its own model cards, so the circuit holds 2466 equations and each reparse after `reset` costs about two seconds. Device evaluation is nearly all of the transient's time. The time points are spread evenly over the run (about 80 a nanosecond), a third of them at the 20 ps limit and the rest at the ring's and the logic's edges.

## What was cut

- Runs after the first move the reference source with `alter` in place of `alterparam` and `reset`, so the circuit is parsed once a sample and the mismatch is drawn once. The second run of sample 1, at the same trim, gave the same decision and an offset within 0.01 ps either way.
- Each run ends 0.1 ns after the sampler's read, whose time the first run fixes, in place of a fixed 6 ns.
- The search reads the latch's output difference 200 ps after it fires. That reading is still close to linear in the latch's input and, unlike the capacitor difference, carries the latch's own offset. In sample 1 the capacitor difference balanced 13 ps away from the flip, while a secant on the latch reading through the first two runs landed within 1.5 ps of it. The third run goes to that secant, and the search then steps 2 ps towards the flip, doubling the step, and halves the bracket once late and early runs lie within 4 ps. It ends at a 2 ps bracket, as the bisection did.

The step limit was left at 20 ps, and the operating point is still solved for each run, since the sampler's hold latch is bistable and its starting state must not depend on the previous run.

## A trap near the flip

In one slow sample the secant landed 0.04 ps from the centred run, and three runs within 0.04 ps of each other came out late, early and late. The offsets of those runs, less their trims, differed by 1.4 ps, which is the time step's error on the edges, so decisions that close to the flip say nothing about the circuit. The secant run now keeps at least 1 ps from the run before it. Where a bracket closes before the fourth run, which the reading of the log requires, the fourth run checks the early side one final width beyond it.

At the fast corner the latch had already regenerated to 0.5 to 0.9 V at the 200 ps reading in the first two runs, so the secant overshot the flip by about 40 ps and a search took 9 to 11 runs. Where either of the two readings exceeds 0.6 V, the secant now runs on the capacitor difference at the firing edge instead. It misses the latch's offset, so the stepping that follows takes a run or two more. At typ_1p20V_27C and slow_1p14V_125C the readings stayed below 0.38 V.

## Result

Ten mismatch samples a corner, schematic, with `signoff sim signoff/nevlock.toml detector --corner CORNER --samples 10 -j 1` on a loaded machine. Balances are in ps, positive when the reference lags main. The bisection's figures are those recorded in the note on the sampler's latch offset, from the same samples.

| corner          | search    | mean  | σ    | mean - 3σ | mean + 3σ | runs   | CPU-min a sample |
|-----------------|-----------|-------|------|-----------|-----------|--------|------------------|
| typ_1p20V_27C   | bisection | -12.5 | 10.5 | -44.0     | +19.0     | 8      | 1.54 (sample 1)  |
| typ_1p20V_27C   | secant    | -12.6 | 10.3 | -43.5     | +18.4     | 4      | 0.69 to 0.95     |
| slow_1p14V_125C | bisection |  -7.0 | 16.6 | -56.8     | +42.8     | 8      | 1.5 to 2.4 (all corners) |
| slow_1p14V_125C | secant    |  -7.1 | 16.3 | -56.1     | +41.9     | 4 to 6 | 0.68 to 1.24     |
| fast_1p26V_m40C | bisection | -16.5 |  8.5 | -42.0     |  +8.9     | 8      | 1.5 to 2.4 (all corners) |
| fast_1p26V_m40C | secant    | -16.5 |  8.6 | -42.2     |  +9.3     | 4 to 6 | 0.57 to 1.18     |

Sample 1 at typ_1p20V_27C balanced at -18.26 ps with the bisection and -18.40 ps with the secant search. At the slow corner the latch regenerates more slowly, its reading at 200 ps lies further from the flip, and four of ten samples took six runs. Slow sample 3 was run again once the search kept 1 ps between runs. Slow sample 6, whose secant run lay 0.75 ps from the centred one, was run before that rule and was not run again. The fast corner was run with the final deck. The thirty samples took 25.6 CPU-minutes, against 58 with the bisection.

## Ring phases without breakpoints

At one CPU-minute a sample the bench still took 35 CPU-minutes for its thirty samples. ngspice's accounting of the first run of sample 1 at typ_1p20V_27C gave 17.6 s of analysis, of which 15.4 s was device evaluation, 3.0 s the operating point and 14.6 s the transient over 493 time points. Each PULSE source's corners are breakpoints, and after every breakpoint ngspice cuts the next step to a tenth and lets it grow back. The ten ring phases put twenty corners into every ring period.

The phases are now B sources that draw the same trapezoids from a function of time, so they set no breakpoints. With the sparse solver changed to KLU, which solves the operating point's gmin steps in 1.3 s instead of 3.0 s, the first run of sample 1 took 8.7 s of analysis over 333 time points. The ring phases' shape, swing, edge and timing, the blocks, their loads and the trim search are unchanged.

Under KLU a low decision of the sampler read up to 2 µV below zero, and the deck's check, which took any negative level as a measure that had not run, stopped four samples. The decision and the latch readings are now marked unread at -9.

Ten mismatch samples at typ_1p20V_27C, schematic, `signoff sim signoff/nevlock.toml detector --corner typ_1p20V_27C -j 1`, before and after on the same machine, shared with other runs (load average 7 to 9 on 8 cores):

| sample | balance before (ps) | balance after (ps) | runs before, after | CPU-min before | CPU-min after |
|---|---|---|---|---|---|
| 1  | -18.40 | -18.37 | 4, 4 | 1.12 | 0.65 |
| 2  | -15.65 | -14.72 | 4, 4 | 1.09 | 0.60 |
| 3  |  -8.73 | -10.25 | 4, 4 | 1.12 | 0.47 |
| 4  | -15.20 | -13.39 | 4, 4 | 1.13 | 0.45 |
| 5  |  14.48 |  15.80 | 4, 4 | 1.18 | 0.38 |
| 6  | -16.82 | -15.19 | 4, 5 | 1.01 | 0.46 |
| 7  | -24.25 | -22.65 | 4, 4 | 0.90 | 0.37 |
| 8  | -15.13 | -14.10 | 4, 4 | 1.03 | 0.35 |
| 9  | -12.59 | -13.49 | 4, 4 | 1.14 | 0.34 |
| 10 | -13.52 | -12.15 | 4, 4 | 1.00 | 0.32 |

The balances moved by 1.8 ps at most, within one final bracket of the search (2 ps), and the row's figure (mean less 3σ) went from -43.55 to -42.77 ps. The ten samples took 10.7 CPU-minutes before and 4.4 after, 0.44 a sample on average.

The deck before and after the change was also run by hand on slow_1p14V_125C sample 2, both at once so that they shared the machine's load. The first three runs took 40.8 s of analysis, 4975 Newton iterations and 1451 time points before, and 22.5 s, 3637 and 963 after, with balances of -14.02 and -13.65 ps from the deck's own reading. The whole slow and fast corners, ten samples each with `signoff sim` after the change, gave a row figure (mean less 3σ) of -56.11 ps at slow_1p14V_125C and -41.83 ps at fast_1p26V_m40C, against -56.1 and -42.2 ps with the same search before, at 0.51 to 1.00 and 0.52 to 1.13 CPU-minutes a sample (4 to 6 runs), on the shared machine.
