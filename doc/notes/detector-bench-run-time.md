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

- Runs after the first move the reference source with `alter` in place of `alterparam` and `reset`, so the circuit is parsed once a sample and the mismatch is drawn once. The first run at the same trim gives the same offset to 0.01 ps either way.
- Each run ends 0.1 ns after the sampler's read, whose time the first run fixes, in place of a fixed 6 ns.
- The search reads the latch's output difference 200 ps after it fires. That reading is still close to linear in the latch's input and, unlike the capacitor difference, carries the latch's own offset. In sample 1 the capacitor difference balanced 13 ps away from the flip, while a secant on the latch reading through the first two runs landed within 1.5 ps of it. The third run goes to that secant, and the search then steps 2 ps towards the flip, doubling the step, and halves the bracket once late and early runs lie within 4 ps. It ends at a 2 ps bracket, as the bisection did.

The step limit was left at 20 ps, and the operating point is still solved for each run, since the sampler's hold latch is bistable and its starting state must not depend on the previous run.

## Result

Ten mismatch samples at typ_1p20V_27C (schematic, `signoff sim signoff/nevlock.toml detector --corner typ_1p20V_27C --samples 10 -j 1`) each closed in four runs and took 0.69 to 0.87 CPU-minutes, against 1.54 for sample 1 with the bisection. The balances moved by less than the 2 ps bracket, as the table of the run shows.
