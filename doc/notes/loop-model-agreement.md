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

The bench prints the share fitted from the second offset on as a comment for comparison. It is not judged, and model_error_pct is read as the specification defines it. Not fixed here: the transistor run should start in lock with the reference already running, or at the transistor top's own lock code, so that its first cycle is like the others.

## Lock at the slow corner

The same start now fails lock_corners at slow_1p14V_125C. On the netlist with the DAC's vgd chain hung from vdd, the search's codes moved up by 2 LSB, the transistor run took code 170.625 and its offsets ran from 47.2 to 105.5 ps towards a fitted lock point of 172.3 ps. The error left after ten cycles, 66.8 ps, is more than half the first, 125.1 ps, so transistor_approach_ok and locked are 0 (signoff sim, schematic). The last CI run, before that change, passed with 51.7 against 53.2 ps. The cuts to the free runs leave the preset and the first feedback edge unchanged, as the cut waveforms show, so the transistor run is the one the bench made before them.

## Why the first cycles stand apart

A hand run of the slow corner's transistor free run (the deck of the whole CI run on 0848aee, stop moved from 18 to 80 ns) shows where the preset error comes from. The bench reads the free ring from 1.5 ns before the divider's release to its first edge, 500.99 MHz there. Once the divider runs, every ring period after a div_main edge is 8 to 10 ps longer and decays back over the next periods, and the mean over whole divider periods falls from 498.93 MHz (14 to 34 ns) to 498.07 MHz (34 to 54 ns) and 497.79 MHz (54 to 74 ns), a tail of about 18 ns, near the DAC output mirror's pole. The transistor run starts at about 26 ns, inside that tail, so its ring slows through its first cycles, its drift reads -609 ppm, and its lock point sits 130 to 165 ps late.

A fix is to read the preset from whole divider periods once the tail has settled, about 80 ns after the start, and to start the transistor run after the same settling. That adds about 12 CPU-minutes a corner. It was not built in this release, since the whole CI run would then come to about 236 CPU-minutes of its 240.

## Hand run with the ring settled first

The slow corner's transistor deck of the whole CI run on 0848aee was run again by hand with every reference edge after the early one moved 60 ns later and the stop moved with them, so that the ring and divider run three feedback periods before the step. Nothing else changed, preset and code included. The bench's own reading (assess_check and the approach fit) gives the figures below, schematic, slow_1p14V_125C.

| run | offsets (ps) | share removed a cycle | fitted lock point (ps) | fit rms (ps) | spur (dBc) |
|---|---|---|---|---|---|
| as in CI | 46.9 to 107.4 | 0.074 | 164.5 | 1.99 | -50.25 |
| reference held 60 ns | 306.1 to 147.4 | 0.182 | 122.5 | 0.26 | -42.94 |

The model's small-signal share at the same band, code, N and control current is 0.176, 3.4% from the held run's 0.182, against 117.6% from the run as in CI. The held run's offsets follow one exponential closely, so the first cycles were the ring's tail and not the loop. The run took 14.0 CPU-minutes against 13.9. The bench does not do this yet, since its preset would then need the free run's feedback edge after the same hold; that free run and the longer check add about 10 CPU-minutes a corner.
