# Oscillator bench: run time

The first oscillator bench ran 24 separate decks of 40 ns at a 20 ps step limit and took 13 minutes of CPU at the typical corner. With bias and idac in the deck a Newton iteration costs about 6.3 ms, against 2.7 ms for the vco and taps alone, so the DAC's cells and decoders carry more than half of the cost. Every operating point also needs dynamic gmin stepping, about 1.7 s each.

The bench now runs the top band's highest code first, with a cautious step and window, and takes every other run's step and window from that frequency. The other 23 runs share one ngspice session, each measuring from 4 ns after the kick over at least five periods at 50 points a period. One run from reset release, at 30 points a period, checks that the ring starts by itself. A corner then takes 380 to 490 s of CPU, which is still above its 3-minute share of the CI budget.

A 0.3% limit on the rms spread of the measured periods failed one run at the fast corner. At 50 points a period the numerical spread alone reaches 0.2 to 0.3%, so the limit is now 1%, which still rejects a ring that has not settled (3% and more).

With five codes a band the bench would have needed 41 runs. Each code now gets one run that starts in band 7 from a kick and steps the band bits down to band 0, measuring three periods in each band after 0.7 ns of settling. The band bits only step down, so each change switches one more cell into the ring, and its plate is pulled to vss by its switch at once rather than charged to vdd through its holder. The first code's bands are placed from the probe run, and every later code's from the band's two nearest measured codes, because the slope against the DAC current differs between bands and corners by more than the margin of a fixed guess (band 0 at slow and cold came out 11% below such a guess). Operating points and transient loads of the bias and DAC cells still dominate. At 40 points a period and with KLU a corner and temperature point takes 4.5 to 5.2 CPU-minutes on a shared machine, above its 3-minute share. 40 points a period read a band 7 frequency about 0.1% lower than 50 points do.

At ff, 1.26 V, wcs passives and 125 °C the bench stopped at code 128 because the periods of one band spread by 1.03% rms. The ring's first period after a band change runs about 1% short, and 0.7 ns of settling did not always cover it. Each band now waits 0.7 ns and one period before its window opens. The corner figures in the note on the range at both temperature ends were taken before this change.

## Second cut

At about 14 CPU-minutes a corner the bench was still a sixth of CI. ngspice's accounting (`rusage all`) of the code-255 run at typ_1p20V_27C and -40 °C, 81 ns from band 7 down to band 0, gave about 2 s of parsing, 2 s for the operating point (344 Newton iterations) and 95 s for the transient. The transient took 13877 Newton iterations over 3306 time points, 4.2 a point at 6.4 ms each, and 82% of its points sat at the step limit. Parsing and operating points were therefore under a tenth of the bench, and the simulated time was nearly all of it. Three quarters of each sweep was settling and three-period windows, and the start run's noise pulses were breakpoints: 814 of its 2434 time points lay within 0.6 ns after a kick, where 292 would if they were spread evenly.

The following changes were kept.

| change | reason |
|---|---|
| each band's window is 1.5 periods with the 10% margin, down from 3 | the frequency is now the mean period over every tap (lead, main, lag, cnt) and edge with two edges in the window, whose edges lie spread over the cycle, so at least three whole periods fall into it |
| the first window opens 6 ns after the kick, up from 4 ns | a 1.5-period window from 4 ns read band 7 at code 0 0.25% fast, from the control node's settling |
| 30 points a period of the run's fastest band, down from 40 | checked on the code-255 run at typ and -40 °C: bands 4 to 7 read 0.11 to 0.16% lower, for 12% fewer Newton iterations |
| the probe at 15 points a period, its window 2 periods at the slowest expected frequency | the probe only sizes the sweeps' windows |
| the start run's noise stand-in is a raised-cosine bump of 4 fC from a B source, and its step limit 10 points a period | the same charge every 5 ns with no breakpoints; the ring still started at 52.7 ns against 52.6 ns at typ and -40 °C |

Two runs a code, each with its step taken from its own top band, were tried and dropped. On the code-255 sweep at typ and -40 °C they took 9016 Newton iterations against 9251 for one run, because the larger steps of the lower run need more iterations a point, and the second run's kick read band 3 0.57% low. Looser tolerances (abstol 1e-10, vntol 1e-5) took 13782 and 13470 iterations against 13877, and were left out.

Before and after on the same machine, shared with other runs (load average 7 to 9 on 8 cores), schematic with estimated wire loads, `signoff sim signoff/nevlock.toml oscillator --corner CORNER --at temp=-40,125 -j 1`. The time points are summed over every ngspice run of the bench and do not depend on the machine's load, unlike its CPU time.

| corner and temperature | CPU-min before | CPU-min after | time points before | time points after |
|---|---|---|---|---|
| typ_1p20V_27C, -40 °C | 8.81 | 5.68 | 17676 | 9653 |
| typ_1p20V_27C, 125 °C | 8.13 | 3.85 | 17048 | 9190 |
| slow_1p14V_125C, -40 °C | 6.54 | 4.08 | 17758 | 9381 |
| slow_1p14V_125C, 125 °C | 7.35 | 4.71 | 17094 | 8907 |

A corner took 16.94 and 13.89 CPU-minutes before and 9.53 and 8.79 after, and its time points fell by 45 to 48%. Every printed frequency, all 64 at the four points, moved by -0.30 to +0.04%, mostly downward from the coarser step, and the overlaps by -0.22 to +0.63 points. The range figures are listed below in MHz and %.

| corner and temperature | f_low before, after | f_high before, after | overlap before, after |
|---|---|---|---|
| typ_1p20V_27C, -40 °C | 249.80, 249.71 | 854.90, 853.41 | 67.07, 67.22 |
| typ_1p20V_27C, 125 °C | 254.98, 254.85 | 803.04, 801.87 | 64.93, 64.98 |
| slow_1p14V_125C, -40 °C | 204.09, 204.09 | 746.26, 744.23 | 59.96, 60.22 |
| slow_1p14V_125C, 125 °C | 208.69, 208.76 | 705.46, 704.32 | 59.24, 59.87 |

The slow corner's -40 °C point before the change was run from the sources as they stood before it, since a run started during the change had already read the new bench.
