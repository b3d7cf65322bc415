# Oscillator: holding the bank's off plates

A bank cell whose NMOS switch is off left its cap_cmim bottom plate with no DC path but the switch's junction, and in a free run at the typical corner the plates wandered by tens of millivolts while the ring's frequency crept. Each off plate must be held near vdd through a path of more than 300 kΩ at every corner, so that the off cell stays out of the ring at 600 MHz.

## The weak PMOS holder

The first holder was a thin-oxide PMOS of 0.15 by 8 µm from each plate to vdd, gated by the cell's own thermometer line. Band 7 at 90 µA then ran at 528 MHz instead of 708 MHz at the typical corner, because the kit's quasi-static model puts half the long channel's gate charge on the drain, about 4.5 fF to the thermometer line, so every off cell stayed half in the ring. A thick-oxide PMOS of 0.15 by 3 µm replaced it, with 347 kΩ at fast and cold and about 1 MΩ at slow and hot.

That holder rectified the plate's swing. A held plate carries about 0.53 V of the ring's swing through its cap, and the channel conducts more while the plate is above vdd, where the plate is the source and the overdrive grows, than while it is below. The plate settled below vdd by about the square of its swing amplitude over four times the overdrive, 58 to 62 mV at the typical corner and 60 to 64 mV at slow and hot. With the ring stopped the plates sat within 0.2 mV of vdd even at 125 °C, so leakage played no part.

## Switch and shared string, tried and withdrawn

A second holder gave each cell a thick-oxide PMOS switch of 0.3 by 0.4 µm from its plate to a node of the phase, still gated by its own thermometer line, and one rhigh strip of 0.5 by 168 µm from that node to vdd. The strip is linear and carries most of the path, so only the switch's share of the plate's swing is rectified, and the offset falls with the square of that share.

The resistances below come from operating-point hand runs with 10 mV across the part, at each corner run at −40, 27 and 125 °C.

| part | value | note |
|---|---|---|
| switch, thick-oxide PMOS 0.3 by 0.4 µm | 24 to 61 kΩ on | thick oxide because the plate rises about 0.27 V above vdd while the gate sits at vss |
| rhigh strip, 0.5 by 168 µm | 545 kΩ typical | 325 kΩ at bcs and 125 °C, 792 kΩ at wcs and −40 °C |
| whole path, switch and strip | 360 to 843 kΩ | least at fast_1p26V_m40C run at 125 °C, most at slow_1p14V_125C run at −40 °C |

The off plates of one phase all follow the same phase node, so they can share the strip. Sharing divides the strips' area by seven, to about 170 µm² a phase at a 1 µm pitch (estimated, not drawn), and counts the strip's capacitance once. The kit's model puts half the strip's capacitance, 7.6 fF, at each end, and the held end reaches the phase node through the off caps in series. This is most of why band 4 at 95 µA runs 4.0% slower than before at the typical corner. Splitting the strip into four legs would cut that capacitance to 2.5 fF, but the oscillator bench's start-up deck then found no operating point at slow_1p14V_125C run at −40 °C, nor did hand runs of that operating point with two or three legs. There the previous revision too reached its operating point only through the transient operating point after gmin and source stepping had failed, and the single strip does the same.

## Oscillator bench

`signoff sim signoff/nevlock.toml oscillator --corner NAME --at temp=-40,125`, schematic with estimated wire loads. The previous revision's figures are in brackets.

| corner | lowest frequency, −40 / 125 °C | highest frequency, −40 / 125 °C | least overlap, −40 / 125 °C | least band span | CPU minutes, −40 / 125 °C |
|---|---|---|---|---|---|
| typ_1p20V_27C | 249.63 / 254.81 MHz (249.63 / 254.87) | 809.18 / 768.49 MHz (853.68 / 801.41) | 69.65 / 67.22% (67.20 / 65.00) | 37.2% | 4.08 / 3.87 |
| slow_1p14V_125C | 204.00 / 208.69 MHz (204.04 / 208.75) | 722.55 / 681.68 MHz (744.22 / 704.31) | 63.23 / 62.05% (60.51 / 60.10) | 37.2% | 4.44 / 3.70 |
| fast_1p26V_m40C | 310.25 / 313.00 MHz (310.14 / 313.06) | 921.89 / 865.71 MHz (976.46 / 904.77) | 72.98 / 69.96% (69.96 / 66.45) | 35.9% | 6.18 / 5.82 |

The strip's capacitance loads the upper bands most, where most cells are off, so the highest frequency falls by 3 to 6% while the lowest stays put. The least overlap grows by 2 to 3 points, and every band still spans at least 35.9% of its lowest frequency. The CPU minutes of the bench vary by about a quarter between runs on the shared machine. At fast_1p26V_m40C and −40 °C the same bench took 4.29 minutes on the previous revision and 5.25 minutes on this one in two later runs, yet deck for deck the sweep at code 128 took 8393 Newton iterations against 8560 before and the sweep at code 255 9501 against 9580. Only the start from reset grew, to 2980 time points from 2797 and 71 s from 64 s.

## Band changes

A cell switched off joins its plate, still at vss, to the phase's held node, so the charge is shared with the plates already held and all of them dip before the strip recharges them. A free run at slow_1p14V_125C stepped from band 4 to band 6 at 200 ns (hand run of the free-run deck with the band1 line stepped, schematic, 40 ps step) shows it.

| after the step | this revision | previous revision |
|---|---|---|
| 10 to 45 ns | +4.2%, plates 270 mV below vdd | +1.7% |
| 110 to 145 ns | +1.1% | +0.08% |
| 180 to 215 ns | +0.45% | +0.01% |
| 250 to 285 ns | +0.18% | under 0.01% |
| 320 to 350 ns | +0.07% | under 0.01% |

The error decays with a time constant of about 75 ns. Band search starts at band 4, waits 8 reference cycles after each band change and then counts for 64, so it reads a band entered upwards about 0.04% fast, a fifth of one count at N = 8. The step from band 4 to 6 shares 26% of the held charge and the step from band 2 to 3 the most, 29%. The previous holders charged only their own cell's cap and settled within about 150 ns.

## Free run

The free run (`make freerun`, band 4, 95 µA from a bench mirror, 1 µs, schematic with estimated wire loads) reads the off plates of phase p0 and the held node over the last 100 ns. Drift compares the mean period of 160 periods from 100 ns with that of 160 periods from 560 ns, and the settled drift compares 120 periods from 400 ns with 120 from 700 ns. The 20 ps rows are the same deck by hand with half the largest step.

| corner | largest step | frequency | drift from 100 ns | settled drift | off plates below vdd | held node below vdd | CPU minutes |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 40 ps | 492.39 MHz | +7.7 ppm | −4.9 ppm | 4.8 to 9.6 mV | −0.3 mV | 4.3 |
| typ_1p20V_27C | 20 ps | 493.18 MHz | +12.6 ppm | 0.0 ppm | 6.6 to 11.5 mV | 1.4 mV | 8.0 |
| slow_1p14V_125C | 40 ps | 455.86 MHz | −53.3 ppm | −1.1 ppm | 13.5 to 18.1 mV | 0.2 mV | 4.1 |
| slow_1p14V_125C | 20 ps | 456.44 MHz | −51.9 ppm | −0.4 ppm | 13.7 to 18.4 mV | 1.6 mV | 7.6 |

The previous revision gave 512.80 and 469.72 MHz, drifts of −7.7 and −27.9 ppm from 100 ns, and off plates 58.3 to 62.2 mV below vdd (typ_1p20V_27C and slow_1p14V_125C, 40 ps).

The off plates sit 4.8 to 11.5 mV below vdd at the typical corner and 13.5 to 18.4 mV at slow and hot, against 58 to 64 mV before. The held node stays within 2 mV of vdd, and the rest is each switch's own rectification, largest for the biggest cap.

A switch's share of the swing is largest when its cell is the only one off, because the held node then carries only the strip and one plate. The same deck at slow_1p14V_125C run to 600 ns, with the plates read from 500 ns (hand runs, schematic, 40 ps step, 2.9 and 3.2 CPU minutes), gives the extremes.

| band | off cells | off plates below vdd | held node below vdd |
|---|---|---|---|
| 1 | cell 1 | 36.2 mV | 0.6 mV |
| 4 | cells 1 to 4 | 13.5 to 18.1 mV | 0.2 mV |
| 7 | cells 1 to 7 | 10.0 to 17.1 mV | 0.9 mV |

Band 1 keeps 14 mV of margin to 50 mV. A wider switch would lower it at the cost of more capacitance on every plate.

## What the drift is

The same deck, run by hand with the differential phase written out and timed in windows of 20 periods, shows the drift as one exponential settling. The ring's phases sit about 35 mV lower on average once it oscillates than at the operating point it starts from. The off caps carry that step onto the held plates, which then recover through the strip with the held node's time constant. With the strip in four legs at band 4, slow and hot, that was about 60 ns, and the frequency followed the plates' level at about 54 ppm per millivolt, rising as they fall. At the typical corner with a 20 ps step the deviation is −169 ppm at 40 ns, −18 ppm at 160 ns, and within 1 ppm of the final frequency from 320 ns to the end. The drift figure from 100 ns therefore holds the last of this start-up, while the settled drift shows that a running ring does not creep.

With a 40 ps step the windows of 20 periods at the typical corner scatter by about ±40 ppm, and the settled drift reads −4.9 ppm against 0.0 ppm at 20 ps, so the 40 ps run's numerical timing noise is about 5 ppm there. At slow and hot the drift from 100 ns reads −53.3 and −51.9 ppm at the two steps, and with the strip in four legs the windows from 380 ns agreed within 1 ppm at both steps. The drift is real start-up settling and not timing noise, and it misses 10 ppm at slow and hot because its first window begins 100 ns after the start, within two time constants of it.

## Withdrawn

The switch and strip were withdrawn from ip/vco.sp, and the thick-oxide PMOS of 0.15 by 3 µm alone holds each plate again. With them the loop bench's transistor run lost lock at slow_1p14V_125C and drifted off its lock point at fast_1p26V_m40C (signoff sim loop, schematic, with the DAC's third carry cut and without the divider's new clear).

| corner | band, preset code | offsets (ps) | fitted lock point | share, transistor / model | spur, transistor run | locked |
|---|---|---|---|---|---|---|
| slow_1p14V_125C | 6, 86.750 | 121.4 to 813.3 | 6627 ps | 0.011 / 0.120 | -36.93 dBc | 0 |
| fast_1p26V_m40C | 3, 97.750 | 97.2 to 244.9 | 263.5 ps | 0.201 / 0.166 | -36.29 dBc | 1 |

The strip's capacitance moved every band down, so the slow corner now chose band 6 instead of band 5. Its closed loop ran about 3600 ppm slow from a preset that the free run before the divider's release put on N f_ref, against about 1100 ppm with the earlier holders, and the error left the window after four cycles. The held plates' 60 ns recovery from the ring's start-up falls inside the transistor run's 54 ns free run and its first cycles, and the band-change settling above would slow band search, so the held plates' level was given up for the ring's settling. The plates' offset from vdd stands open.
