# CI time against its budget

The whole CI run must stay under 100 CPU-minutes on the developer's machine,
so that a slow 2-core machine still lands it within 120 minutes.

## Runs

Each run below is `env -i ... CI=true bash .ci/run` on a clean clone, with a
copy of shared/ beside it and nothing else running. CPU-minutes are user plus
system time from `time`.

| commit | machine | sign-off jobs | wall (min) | CPU (min) | tests |
|---|---|---|---|---|---|
| 8f3678c | first 8-core machine | 8 | 23.1 | 136.6 | |
| e17b4b5 | 8-core Xeon at 2.0 GHz | 8 | 42.5 | 217.1 | 560 |
| 4660a06 | 8-core AMD EPYC | 4 | 18.3 | 88.8 | 574 |

The run on 4660a06 ended SIGNOFF OPEN with every row met before still met. Its
benches took the CPU-minutes below (cpu_min as each bench printed it).

| part | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | sum |
|---|---|---|---|---|
| loop bench | 26.37 | 14.74 | 17.18 | 58.29 |
| model bench | 3.65 | 2.75 | 3.33 | 9.73 |
| detector bench, 10 samples | 3.18 | 3.15 | 2.82 | 9.15 |
| oscillator bench, -40 and 125 C | 3.09 | 2.82 | 2.82 | 8.73 |
| logic bench | 0.25 | | | 0.25 |

The rest, about 2.6 CPU-minutes, is the set-up, the 574 tests, the pump bench
and the two faults (19 s on the wall).

## Cuts that the run on 4660a06 holds

| cut | saving | figures |
|---|---|---|
| the pump fault is caught by the pump bench's copy-ratio row, a few operating points a corner, in place of the model bench's bandwidth row at three corners | the model bench once more at every corner, about 23 CPU-minutes on the Xeon | the fault reads 0.0746 at slow_1p14V_125C against at least 0.125 |
| the fitted-ring decks' step limit is 100 ps in place of 40 ps (doc/notes/loop-fitted-step-limit.md) | 18 to 21% of the settling and acquisition runs | settle_us, spur, lock and residual as before |
| each detector bench run ends once its decision has settled, and the window opens 1.4 ns sooner (doc/notes/detector-bench-cpu.md) | 20 to 26% | every sample within 2.2 ps |
| the oscillator bench's decks skip the plain Newton operating point, and its start run takes a truncation tolerance of 20 (doc/notes/oscillator-bench-cpu.md) | 17% | the same figures to every printed digit |
| the model bench runs only the bands that bracket 400 to 600 MHz at the temperature ends, reads the ring over half a period, takes 40 ISF points a period and shortens the threshold search (doc/notes/model-bench-cpu.md) | 18 to 19% | every figure with a limit within 1.2% of its margin |
| CI runs the sign-off with half the cores as jobs | about a fifth of every run's CPU, from the table below | none |

## Load

A run's CPU time rises with the number of runs beside it. The settling deck of
the loop bench (typ_1p20V_27C, 100 ps step limit, schematic with the fitted
ring) was run by hand on the EPYC machine:

| copies running at once | CPU-s of each copy |
|---|---|
| 1 | 156.5 |
| 4 | 177.7 to 182.1 |
| 8 | 209.5 to 220.1 |

With eight jobs the machine finishes sooner, but each run costs about a third
more CPU than alone, and a 2-core machine sees the lighter load. The loop
bench also starts up to three workers inside its own job, so eight jobs put
more runs than cores on the machine. CI therefore starts half as many jobs as
there are cores, and at least two. The loop bench at typ_1p20V_27C, which
takes about 11 minutes on the wall, still sets the run's length.

## What was not measured

The Xeon machine ran the same decks 1.8 to 2.3 times slower than the one that
measured 134 CPU-minutes, and the EPYC machine ran the loop bench at
typ_1p20V_27C on 23d21f2, before these cuts and beside other runs, in 30.7
CPU-minutes against 58.5 on the Xeon.
The run on 4660a06 was not repeated on a machine of the slower sort, where it
would take roughly 160 CPU-minutes by that ratio (an estimate, not a run). No
run was made with eight jobs on 4660a06, so the share of the saving that comes
from the lighter load alone is read from the table above, not from a whole
run.

## Cuts looked at and not kept

A 40 ps step limit in the transistor run moved the main tap's frequency by
0.135% over its first 40 ns, and gear integration at 20 ps by 0.155% (hand
runs on the Xeon of the e17b4b5 run's deck, typ_1p20V_27C, schematic), which is
27 ps over the run's ten cycles. A shorter hold
before the transistor run's reference would not move its start, since the
reference waits for the feedback edge after two divider periods. Ending the
acquisition runs at the hunt's last whole period, the divider timing at 75 ns
and a coarser truncation tolerance in the settling deck are in
doc/notes/loop-bench-cpu.md, and a detector read 1 ns after the latch fired is
in doc/notes/detector-bench-read-time.md.

## With the noise plan's circuits

The noise plan's circuits added the supply pushing runs to the oscillator bench, transients with the bias filter's bypass to the model bench's DAC tables, and a start run in which the ring oscillates from release. A whole `.ci/run` on a clean clone of 4b284f7 with four sign-off jobs then took 21.8 minutes and 104.5 CPU-minutes (spec group 1196 s), with the loop bench at 30.1, 16.9 and 18.8 CPU-minutes, the oscillator bench at 4.5, 4.2 and 4.4 and the model bench at 4.4, 3.5 and 4.2 (typ, slow, fast). The loop bench at typ took 24.9 CPU-minutes in a run beside two other loop benches and nothing else.

Three changes followed. Only the 125 C DAC table waits 600 us for the bypass to open, the others read the held operating point. The pushing runs take 40 points a period in place of 60, which moves the figure by up to 0.016% per 100 mV (0.145 against 0.161% at typ and -40 C, 0.489 against 0.474% at slow and 125 C). CI starts three eighths of the cores as sign-off jobs in place of half. The whole run on 69efe37 then took 24.3 minutes on the wall and 92.4 CPU-minutes (spec group 1343 s, faults 40 s, 593 tests), with the loop bench at 25.9, 14.6 and 16.6 CPU-minutes. At slow_1p14V_125C and 125 C the pushing reads 0.489% at 40 points against 0.474% at 60.

## With the locked step at 1/512 LSB, the supply mend and the model-row fault

The whole `.ci/run` on a clean clone of fd1ccea, with shared/ beside it, an empty HOME and nothing else running, ended SIGNOFF OPEN in 51.6 minutes on 8 cores and 185.9 CPU-minutes (user 184.9, sys 1.0; spec group 2539 s, faults 414 s, 640 tests). The benches printed the CPU-minutes below against their shares of CI's plan.

| bench | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | sum | share |
|---|---|---|---|---|---|
| loop | 52.94 | 27.80 | 31.80 | 112.54 | 40 |
| oscillator, -40 and 125 C | 7.12 | 6.97 | 8.49 | 22.58 | 10 |
| model | 8.63 | 5.82 | 6.44 | 20.89 | 11 |
| detector, 10 samples | 5.37 | 6.07 | 5.23 | 16.67 | 8 |
| logic | 0.57 | | | 0.57 | 2 |

The faults group (pump bench at three corners, the logic bench, and the model bench at typ_1p20V_27C for the bias filter's bypass) took 414 s on the wall. Every bench took about twice its CPU of the run on 69efe37, with the same decks or nearly so (the model bench at typ_1p20V_27C took 7.54 CPU-minutes on 8a0f046 here beside one other run, against 3.75 there), so this machine runs the decks about twice as slowly as the one that made the earlier figures. The loop bench's cuts of this change (doc/notes/loop-bench-cpu.md) saved about 2 CPU-minutes at typ_1p20V_27C and 1.5 at each other corner in hand runs here, and the new fault added one model bench at one corner. The budget of 100 CPU-minutes is not met on this machine. A 2-core machine of this speed would need about 95 to 100 minutes on the wall (an estimate, not a run).

Two statements above are superseded: the divider timing deck now releases its divider at 4 ns from a running ring's operating point, and the acquisition runs end a cycle after the hunt's third turn, read by the deck's own control block.

## With the drawn ring, the flow and two sign-off jobs

The whole `.ci/run` on a clean clone of 7997f4d, with shared/ beside it, an empty HOME and nothing else running, ended SIGNOFF OPEN for signoff/nevlock.toml (24 of 25 rows met, the duty row open) and SIGNOFF PASS for signoff/vco.toml, in 64.3 minutes on 8 cores and 166.1 CPU-minutes (user 165.0, sys 1.1; spec group 3210 s, faults 456 s, 702 tests). It starts a quarter of the cores as sign-off jobs, two here, in place of three eighths. Every bench simulates the drawn ring's extraction with identical parallel fingers merged by m (doc/notes/vco-extraction-fingers.md); without the merge the model bench took 13.68 CPU-minutes at typ_1p20V_27C beside other runs, with it 7.46 in this run.

| bench | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | sum | share |
|---|---|---|---|---|---|
| loop | 41.62 | 21.69 | 24.22 | 87.53 | 40 |
| oscillator, -40 and 125 C | 7.45 | 7.05 | 8.12 | 22.62 | 10 |
| model | 7.46 | 5.38 | 6.33 | 19.17 | 11 |
| detector, 10 samples | 4.38 | 4.99 | 4.03 | 13.40 | 8 |
| pump | 0.38 | 0.31 | 0.33 | 1.03 | 1 |
| flow | 4.93 | | | 4.93 | 5 |
| logic | 0.72 | | | 0.72 | 2 |

The faults took 9.2 CPU-minutes (the bias bypass's model bench 7.43, the pump bench at three corners 1.03, the logic bench 0.75), and the vco configuration's ring bench 3.4 at the three corners and both temperatures, beside its DRC, LVS and layout fault. The flow bench took 4.93 here against 5.65 and 4.92 in two runs of the same settings outside CI, since its detailed router needs a varying number of passes.

Against the run on fd1ccea (three jobs, schematic ring) every bench but the detector took less CPU, the drawn ring's larger device count included, because fewer runs shared the machine: the loop bench 87.5 against 112.5, the model bench 19.2 against 20.9. The run took 12.7 minutes longer on the wall. The budget of 100 CPU-minutes is still not met on this machine; the loop bench alone is over its share by more than the rest of the run's slack (doc/notes/loop-bench-cpu.md, section The floor on this machine).

## With the DAC's line steps and the lock sweep at both temperature ends

The whole `.ci/run` on a clean clone of 8c4bdf5, with shared/ beside it, an empty HOME and nothing else running, ended SIGNOFF OPEN for signoff/nevlock.toml (26 of 27 rows met, the duty row open) and SIGNOFF PASS for signoff/vco.toml, in 85.0 minutes on 8 cores and 210.1 CPU-minutes (user 208.5, sys 1.6; spec group 4199 s, faults 689 s, 741 tests). The model bench now also runs every band at codes 0 and 255 at the other temperature ends, the DAC's line steps (dac_step.sp) at each lock temperature, and the lock sweep at each of them (doc/notes/lock-dac-line-steps.md).

| bench | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | sum | on 7997f4d | share |
|---|---|---|---|---|---|---|
| loop | 49.37 | 24.68 | 26.63 | 100.68 | 87.53 | 40 |
| oscillator, -40 and 125 C | 9.20 | 9.04 | 10.31 | 28.55 | 22.62 | 10 |
| model | 13.99 | 9.51 | 10.47 | 33.97 | 19.17 | 11 |
| detector, 10 samples | 4.67 | 5.59 | 4.48 | 14.74 | 13.40 | 8 |
| pump | 0.58 | 0.44 | 0.49 | 1.50 | 1.03 | 1 |
| flow | 7.76 | | | 7.76 | 4.93 | 5 |
| logic | 1.11 | | | 1.11 | 0.72 | 2 |

The faults took 13.2 CPU-minutes (the bias bypass's model bench 11.29, the pump bench at three corners 1.14, the logic bench 0.76), and the vco configuration's ring bench 4.1. Every bench whose decks did not change took 10 to 57% more CPU than on 7997f4d, so this machine ran slower than that run's. Of the model bench's 33.97, dac_step.sp took 3.54 and ring.sp 13.75, which now includes every band at the other ends; each lock sweep takes about 0.6 CPU-minutes. The earlier run's per-deck figures were not kept, so the new decks' share of the rise is not split from the machine's. The budget of 100 CPU-minutes is not met; a 2-core machine of this speed would need about 110 to 120 minutes on the wall (an estimate, not a run), at the edge of the 120 that a landing allows.

## With the band bank's plates kept 0.24 um apart

The whole `.ci/run` on a clean clone of 047ad79, with shared/ beside it, an empty HOME and nothing else running, ended SIGNOFF OPEN for signoff/nevlock.toml (26 of 27 rows met, the duty row open) and SIGNOFF PASS for signoff/vco.toml, in 48.8 minutes on 8 cores and 121.5 CPU-minutes (user 120.2, sys 1.3; spec group 2393 s, faults 399 s, 742 tests). Its decks are those of 8c4bdf5; only the drawn ring's largest band capacitor sits 5 nm lower, which reorders the extracted netlist's devices.

| bench | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | sum | on 8c4bdf5 | share |
|---|---|---|---|---|---|---|
| loop | 29.37 | 15.58 | 17.88 | 62.83 | 100.68 | 40 |
| oscillator, -40 and 125 C | 4.33 | 4.32 | 5.13 | 13.78 | 28.55 | 10 |
| model | 7.12 | 5.02 | 5.50 | 17.64 | 33.97 | 11 |
| detector, 10 samples | 3.09 | 4.00 | 2.96 | 10.05 | 14.74 | 8 |
| pump | 0.29 | 0.20 | 0.24 | 0.73 | 1.50 | 1 |
| flow | 3.29 | | | 3.29 | 7.76 | 5 |
| logic | 0.39 | | | 0.39 | 1.11 | 2 |

The faults took 7.5 CPU-minutes (the bias bypass's model bench 6.52, the pump bench at three corners 0.62, the logic bench 0.39), and the vco configuration's ring bench 2.2 at the three corners and both temperatures. Every bench took a third to two thirds less CPU than on 8c4bdf5 with the same decks, so this machine ran that much faster, and machines here differ by up to about twofold. The budget of 100 CPU-minutes is not met: the loop bench alone is 22.8 over its share. A 2-core machine of this run's speed would need about 65 to 70 minutes on the wall, and one of 8c4bdf5's run about 110 to 120 (estimates from the CPU-minutes, not runs).
