# CI time over its budget

The whole CI run must stay under 100 CPU-minutes on the developer's machine, so
that a slow 2-core machine still lands it within 120 minutes. The run on a clean
clone of e17b4b5 (`env -i ... CI=true bash .ci/run` with a copy of shared/
beside the clone, nothing else running) took 42.5 minutes on 8 cores and 217.1
CPU-minutes (user 215.7, system 1.4), against 134 CPU-minutes for the run on
8f3678c on another machine.

## Where the time went

The table below gives each bench's cpu_min in that run, summed over its corners
and points.

| part | CPU-minutes | largest runs |
|---|---|---|
| loop bench | 124.3 | typ 58.5 (two acquisition runs about 21, transistor run about 14, settling run about 7), slow 30.6, fast 35.3 (transistor runs 13 to 15, settling runs about 7, divider timing about 3 each) |
| detector bench, 30 samples | 25.4 | four to six runs a sample, about 12 s of transient each |
| model bench | 23.2 | 83 ring points a corner, about 60% of it |
| model bench again for the pump fault | about 23 | the fault reruns the bandwidth row at every corner |
| oscillator bench, six points | 17.9 | two codes a point |
| tests, set-up, logic bench | about 5 | |

## Cause

This machine runs the same decks about twice as slowly as the one that
measured 134 CPU-minutes. The oscillator bench's five-code run took 15.4
CPU-minutes at typ_1p20V_27C here against 6.6 in the run on 8f3678c, the model
bench 8.4 against 4.8 at the same corner, and the transistor run 13 to 15
against 7 to 8 CPU-minutes. A ring deck of two points took 7.6 to 8.2 CPU-s
alone and about 10 CPU-s with eight copies running, so a loaded machine adds
about 30% more.

## What was cut

The oscillator bench reads only codes 0 and 255 in the sign-off (half its
time points, figures within 0.07%). The loop bench measures only what its
phase-step prediction reads instead of the model bench's whole block
measurement, which saved about 2.5 CPU-minutes a corner. Ending the
acquisition runs at the hunt's last whole period (at most 1.7 CPU-minutes),
the divider timing at 75 ns (0.2 a corner) and a coarser truncation tolerance
in the settling deck (which moved its figures) were tried and not kept
(doc/notes/loop-bench-cpu.md). A detector read 1 ns after the latch fired saved
5% and left decisions near the threshold undecided at the slow corner
(doc/notes/detector-bench-read-time.md).

## What is left

The gap is more than half the run, and every large part feeds a row: ten
transistor cycles at every corner, the settling run, the integral path's
acquisition runs, ten mismatch samples a corner and the model bench twice over
for the pump fault. Closing it needs cheaper forms of those runs rather than
shorter ends, and the row stays in signoff/pending as ci_budget.
