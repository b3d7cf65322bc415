# Loop: the model's phase step against the transistor run's

## Failure

The loop bench now compares the model with the transistor run on the same step. It runs the model bench's block measurement at the corner without the noise and temperature-end runs, takes the model's share of the phase error removed per reference cycle at the transistor run's band, code, N and control current, and prints model_error_pct, the difference from the transistor run's share in percent of the transistor run's. The figure misses the 20% limit.

| corner | transistor run | settling run | model, small signal | model from the run's state | model_error_pct | run |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 0.160 | 0.191 | 0.203 | 0.201 | 26.0 | signoff sim, schematic |
| slow_1p14V_125C | 0.067 | 0.174 | 0.176 | 0.162 | 141.0 | signoff sim, schematic |

The model from the run's state starts at the transistor run's first offset with the run's own drift a cycle, the one that holds its fitted lock point against its fitted share, and follows the detector sweep between its points. Its offsets are fitted as the transistor run's are. At typ_1p20V_27C a first version, which held the run's lock point instead of its drift, printed 25.7%.

## Cause

The model agrees with the settling run, which shares the transistor detector, pump, sampler, DAC and bias with the transistor run and replaces only the ring, taps and divider. The transistor run is the one that stands apart, and its first cycle is the reason. Its reference arrives after a free run with the detector and pump idle, and the run starts 0.5 to 0.7 LSB from the transistor top's lock code. The first step is small (8.1 ps at typ_1p20V_27C, 1.1 ps at slow_1p14V_125C) against the 11.5 ps and 8.3 ps that the fitted approach gives for it, and the fit over all eleven offsets reads the slower approach as a lower share.

| corner | fitted from the first offset | from the second | from the third |
|---|---|---|---|
| typ_1p20V_27C | 0.160, rms 0.95 ps | 0.190, rms 0.15 ps | 0.195, rms 0.12 ps |
| slow_1p14V_125C | 0.067, rms 2.20 ps | 0.121, rms 0.71 ps | 0.146, rms 0.29 ps |

The bench prints the share fitted from the second offset on as a comment for comparison. It is not judged, and model_error_pct is read as the specification defines it. The fix below starts the transistor run once the ring has settled.

## Lock at the slow corner

The same start now fails lock_corners at slow_1p14V_125C. On the netlist with the DAC's vgd chain hung from vdd, the search's codes moved up by 2 LSB, the transistor run took code 170.625 and its offsets ran from 47.2 to 105.5 ps towards a fitted lock point of 172.3 ps. The error left after ten cycles, 66.8 ps, is more than half the first, 125.1 ps, so transistor_approach_ok and locked are 0 (signoff sim, schematic). The last CI run, before that change, passed with 51.7 against 53.2 ps. The cuts to the free runs leave the preset and the first feedback edge unchanged, as the cut waveforms show, so the transistor run is the one the bench made before them.

## Why the first cycles stood apart

A hand run of the slow corner's transistor free run was first made by lengthening the free-run deck of the whole CI run on 0848aee. That deck's logic model had since been rebuilt in the same folder for the transistor run's code (170.625), while the deck's start bits still held the fit's code (172.5), so its DAC stepped down by 1.9 LSB at the first logic clock. The 18 ns tail that run showed was mostly that step settling through the DAC's output mirror, and the figures it gave are withdrawn.

The free run made again at the transistor run's own code, with its own logic model (hand run, schematic, slow_1p14V_125C, code 170.625), gives the ring's main tap as below.

| window | main (MHz) |
|---|---|
| 3 to 9 ns, before the divider's release | 499.08 |
| 14.3 to 34.4 ns, first divider period | 498.04 |
| 34.4 to 54.5 ns | 497.77 |
| 54.5 to 74.6 ns | 497.72 |
| 74.6 to 94.7 ns | 497.69 |

The divider's start lowers the ring's frequency by about 0.2% within its first period, and the ring then settles by a further 0.07% over about 40 ns. The transistor run used to start at about 26 ns, inside that settling, so its first cycles carried a drift that the loop had not caused, and the fit read it as a slower approach.

## Fix

The transistor run's deck now holds the reference low after its early edge while the ring and divider run free. At 50 ns its control block reads the last two feedback edges, predicts the next one from their period, and starts a 50 MHz pulse train through the 50 Ohm source so that the reference reaches ref_t 100 ps ahead of that edge. The run ends ten reference cycles and a tenth later. The bench reads the start and end from the deck's log, and the preset still comes from the short free run before the divider's release. The free run and the settling deck were left as they were.

The first run of the bench with this start (signoff sim, schematic, slow_1p14V_125C, the bench of commit 4e60687 before two comment lines of its printout changed) gave the figures below.

| figure | before | with the held start |
|---|---|---|
| reference started at | 26 ns | 53.8 ns |
| offsets (ps) | 46.9 to 107.4 | 56.1 to 111.5 |
| transistor share removed a cycle | 0.074 | 0.194 |
| fitted lock point | 164.5 ps | 117.4 ps |
| fit rms | 1.99 ps | 1.12 ps |
| model share from the run's state | 0.161 | 0.169 |
| model_error_pct | 117.6 | 12.9 |
| transistor spur | -50.25 dBc | -49.20 dBc |
| transistor run | 13.05 CPU-min | 14.93 CPU-min |

The preset still leaves the closed loop about 1100 ppm slow, which holds the lock point near 117 ps. The free ring over the divider period before the start ran 0.39% below N f_ref, so in closed loop the ring runs about 0.3% faster than free. The detector, pump and sampler, idle in the free run, are the likely cause, but that has not been run apart, and a longer free run would not show it.

## The step taken from the early side

The preset leaves the transistor run's lock point late, so a step that starts with the feedback edge 100 ps late begins only 30 ps from lock at slow_1p14V_125C. With the DAC's third carry cut and the divider's new clear, the slow corner's run went from 76.8 to 100.2 ps towards a fitted lock point of 107.1 ps, its share read 0.137 against the model's 0.161, and model_error_pct was 17.9. The deck now starts the reference 100 ps after the predicted feedback edge, so the step begins about 200 ps from lock. The same corner then gave the figures below (signoff sim loop, schematic, commit eeb3f83).

| figure | step from the late side | step from the early side |
|---|---|---|
| offsets (ps) | 76.8 to 100.2 | -123.1 to 70.3 |
| fitted lock point | 107.1 ps | 105.9 ps |
| transistor share removed a cycle | 0.137 | 0.169 |
| model share from the run's state | 0.161 | 0.170 |
| model_error_pct | 17.9 | 0.6 |
| transistor spur | -49.19 dBc | -63.20 dBc |

The transistor run's DAC also starts at the free run's code and takes the preset at the logic's first clock, about 12 ns in, and the ring starts from a kick instead of initial conditions (doc/notes/loop-fast-operating-point.md), since the whole top's operating point failed at other codes.

## The preset read after the ring has settled

With the ring started from a kick, the whole CI run on 82e2d36 failed lock_corners at slow_1p14V_125C. The free run's frequency, read before the divider's release, came out 1.2 to 1.9 MHz lower than with the initial conditions, the presets rose by 1.75 to 2.25 LSB, and every corner's closed loop ran fast (schematic).

| corner | first offset, placed at -100 ps | offsets (ps) | fitted lock point | model_error_pct |
|---|---|---|---|---|
| typ_1p20V_27C | -176.3 | -176.3 to -221.8 | -228.8 ps | 16.7 |
| slow_1p14V_125C | -171.4 | -171.4 to -174.5 | -283.2 ps | 3530 |
| fast_1p26V_m40C | -152.4 | -152.4 to -107.2 | -100.8 ps | 12.0 |

The first offsets lay 52 to 76 ps early of their placement, so the ring ran 0.26 to 0.38% faster from 34 to 55 ns than over the divider period from 14 to 34 ns that placed the reference. The free ring is still settling from its start well after the divider's release, in a direction that depends on how it was started, and a reading before the release cannot set the preset. At slow the first offset sat on the loop's own equilibrium and the run held it for ten cycles.

The free run now lasts to 58 ns and reads its frequency from its last divider period, about 34 to 55 ns, which is also the period from which the transistor run places its reference. From the same runs, the closed loop at the preset ran 0.12 to 0.16% faster than that free ring (typ 1160, slow 1300, fast 1550 ppm, from each run's fitted lock point and share against its 34 to 55 ns period), which puts the lock point 130 to 170 ps early. The step is therefore taken from the late side again, starting 100 ps late.
