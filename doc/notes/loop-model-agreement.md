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

## Later variants, not kept

Three later variants of the transistor run's start were tried with the DAC's third carry cut and the divider's new clear, and none is in the bench.

| variant | why it was tried | outcome (signoff sim loop or whole CI run, schematic) |
|---|---|---|
| DAC held at the free run's code until the logic's first clock | the whole top's operating point at code 154.875 failed gmin, source and transient stepping at fast_1p26V_m40C | converged, but a preset a few LSB from the free run's code then stepped the DAC at 12 ns |
| ring started from a 15 fC kick instead of initial conditions | with the initial conditions the free run at fast_1p26V_m40C and the N = 12 power run at typ_1p20V_27C failed their operating points too; without them every deck converged (hand runs) | the free run's reading before the divider's release fell by 1.2 to 1.9 MHz, the presets rose by about 2 LSB, and slow_1p14V_125C lost lock (whole CI run on 82e2d36) |
| preset read from the free run's last divider period before 58 ns, step from the late side | the free ring was still settling 0.26 to 0.38% between 14 to 34 ns and 34 to 55 ns | slow_1p14V_125C approached a lock point of -397.5 ps with a fit rms above 3 ps and lost lock (whole CI run on ef38c21) |

The last two runs show the transistor top's ring still settling 50 ns after its start, in a direction that depends on how it was started, and a closed loop that runs 0.12 to 0.39% faster than the free ring over the same period. The preset from a free run therefore leaves the transistor run's lock point 100 to 400 ps from zero. A preset taken from a first closed-loop transistor run, at the cost of a second one, is the fix left to try.

## The fast corner's miss and its fix

The whole CI run on 2809b4e missed at fast_1p26V_m40C by 26.2%: that run's offsets went from 48.0 to 40.4 ps towards a fitted lock point of 39.3 ps, a step of 9 ps that an approach fit can't tell from a slow drift. Two faults in the run's start made it so.

- The deck placed the reference 100 ps ahead of the predicted feedback edge, but started the pulse at that time, so its source crossed half supply half an edge (50 ps) later. Every corner's first offset read 48 to 56 ps, not 100.
- The lock point depends on the preset's frequency error against the closed loop's, which was 40 to 120 ps late at the three corners, so a first offset of 50 to 100 ps left a step of 9 to 65 ps.

The held free ring's slowness is the detector's: with the reference held low, ref_c is high through every window, so the early mixer gives its saturated output each feedback cycle. The detector sweep's saturated average (0.51, 0.44 and 0.66 uA at typ, slow and fast) against the control current (95.3, 87.0 and 115.1 uA) and the ring's 0.8 power law give 0.43, 0.41 and 0.46% slow, against the 0.46, 0.37 and 0.46% by which the held ring ran below the closed loop in that CI run. Before the divider's release no window opens, so the free run read there is the right one for the preset.

The deck now starts the pulse half an edge early, and the first offset is 250 ps, inside the window of plus or minus 400 ps at 500 MHz; the bench fails a run whose first offset misses by more than 50 ps. The whole transistor top's decks also start the ring from a running ring's state on all ten phases (doc/notes/loop-fast-operating-point.md) and keep ngspice's default truncation tolerance (doc/notes/loop-bench-time.md). With the new start the transistor free run's offset from the settling deck fell from +0.66 to +0.29 MHz at fast and from +0.75 to -0.06 MHz at slow, so the presets now put the lock points near zero.

| corner | first offset | last offset | fitted lock point | transistor share | model share | model_error_pct |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 245.2 ps | 29.6 ps | +0.3 ps | 0.191 | 0.193 | 1.0 |
| slow_1p14V_125C | 247.7 ps | -8.7 ps | -57.9 ps | 0.167 | 0.167 | 0.3 |
| fast_1p26V_m40C | 244.7 ps | 9.7 ps | -14.8 ps | 0.209 | 0.211 | 1.2 |

Runs: signoff sim loop, one corner each, on commit 76b2714, schematic. The transistor shares are 1 - r of the fitted ratios 0.809, 0.833 and 0.791. The spur read from the transistor run's last eight cycles is now -45.10, -49.97 and -44.39 dBc, since those cycles hold more of the approach; the settling run's -55.49, -54.70 and -54.47 dBc did not move. A first run with the 250 ps step and the two-phase start (commit 3e066ca) gave 8.9% at typ and 10.0% at slow, with lock points at +103.5 and +116.0 ps, and its fast run stopped in the operating point.

The whole CI run on a clean clone of 8f3678c gave the same loop figures as these hand runs at all three corners (model_error_pct 1.0, 0.3 and 1.2%), and ended SIGNOFF OPEN with model_agreement met.

## At a seventh of the control current and 1/256 LSB

With the pump's copy raised from an eighth to a seventh of the control current and the locked step from 1/1024 to 1/256 LSB, the transistor run keeps 0.779 of its error a cycle at typ_1p20V_27C against 0.809, a share that rose by 1.16 times against the copy's 8/7. Every row holds at the three corners (signoff sim loop, one corner each, schematic).

| corner | transistor ratio | lock point | share, model / transistor | model_error_pct | spur, settling / transistor | settle_us |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 0.779 | +5.2 ps | 0.218 / 0.221 | 1.4 (1.58) | -53.30 / -44.64 dBc | 0.300 |
| slow_1p14V_125C | 0.816 | -66.7 ps | 0.187 / 0.184 | 1.4 (1.09) | -53.92 / -50.02 dBc | 0.361 |
| fast_1p26V_m40C | 0.760 | -15.6 ps | 0.239 / 0.240 | 0.4 | -54.76 / -44.64 dBc | 0.280 |

The typical and slow runs were made on commit ea0d682, whose model measurement ran both ring codes from the rough guess. The figure in parentheses is the same run's with the model bench's own plan for the ring codes, which the bench now uses, from hand runs of the prediction on the bench's transistor runs (Loop bench: CPU still over CI's budget, section The model's prediction measured alone). The fast run was made on commit aeca5af. The acquisition runs at typ_1p20V_27C ended 0.500 LSB below the lock code from both sides (hunt from 126 to 130, mean 128.000, against the settling search's 128.500).
