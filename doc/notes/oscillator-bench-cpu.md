# Oscillator bench: CPU at each temperature point

The oscillator bench runs four ngspice decks at each temperature point: a probe of band 7 at code 255, one sweep down through the bands at code 255 and one at code 0, and the start run of 200 ns from reset release. In the last CI run it took 6.08, 5.21 and 6.56 CPU-minutes at the three corners, on a loaded machine. All figures below are from the schematic with estimated wire loads.

## 1. Where the time goes

ngspice's `rusage all` was added by hand to the four decks of `signoff sim signoff/nevlock.toml oscillator --corner typ_1p20V_27C --at temp=-40,125 -j 1` on the sources before this change. The Newton iterations below do not depend on the machine's load. Parsing took about 1.1 CPU-s a deck and each iteration about 2.5 ms, 90% of it in device loads.

| deck, typ_1p20V_27C | iterations, -40 °C | iterations, 125 °C |
|---|---|---|
| probe | 2245 | 1665 |
| sweep at code 255 | 8996 | 8567 |
| sweep at code 0 | 8629 | 8063 |
| start run, operating point | 4568 | 196 |
| start run, transient | 11360 | 8295 |

The start run was the largest deck. Its ring runs from about 50 ns to 200 ns, and there its step was set by the truncation error at about 0.11 ns rather than by its 0.21 ns limit, with 28% of its time points rejected at -40 °C. At -40 °C its operating point needs dynamic and true gmin stepping and source stepping, all of which fail, before the transient operating point.

## 2. Changes kept

The following two changes were kept. Neither changes a deck that a figure is read from, beyond the operating point's first step.

| change | effect |
|---|---|
| every deck runs with `noopiter` | the first plain Newton solve never converged and cost 101 iterations a deck. Dynamic gmin stepping and source stepping both start again from zero, so every operating point, waveform and figure came out identical |
| the start run has `trtol=20` | its step now sits at its limit (10 points a period of band 0's highest expected frequency). Its transient took 5943 iterations against 11360 at typ and -40 °C, and 4 time points were rejected against 615 |

The start run only counts rising edges of main in its last 25 ns, so its start time was compared. The table below gives the first rising edge of main and the edges counted, from hand runs of the bench's start decks with and without the change. The fast corner's decks took the typical deck with the header's sections changed to ff and bcs and the supply to 1.26 V.

| point | first edge before, after (ns) | edges counted before, after | start-run iterations before, after |
|---|---|---|---|
| typ_1p20V_27C, -40 °C | 50.29, 50.23 | 5, 6 | 15928, 10370 |
| typ_1p20V_27C, 125 °C | 64.04, 63.95 | 5, 5 | 8491, 5437 |
| slow_1p14V_125C, -40 °C | 76.30, 76.34 | 4, 4 | 9726, 7379 |
| slow_1p14V_125C, 125 °C | 85.84, 85.76 | 3, 3 | 5459, 4400 |
| fast_1p26V_m40C, -40 °C | 41.82, 41.70 | 7, 7 | 15286, 7338 |
| fast_1p26V_m40C, 125 °C | 18.62, 18.60 | 7, 6 | 13338, 6742 |

At slow_1p14V_125C and 125 °C the check passes with exactly the three edges that it needs, before and after the change. Main's rising edges there are still about 10 ns apart at the end of the run, at half of band 0's measured frequency, because the control current is still rising.

## 3. Result

The bench was run before and after the change one after the other on the same machine (`signoff sim signoff/nevlock.toml oscillator --corner typ_1p20V_27C --at temp=-40,125 -j 1`, load average 2.2 to 3.6 on 8 cores). All 34 printed figures at each point came out identical before and after.

| point | cpu_min before | cpu_min after | iterations before | iterations after |
|---|---|---|---|---|
| typ_1p20V_27C, -40 °C | 1.62 | 1.35 | 35798 | 29937 |
| typ_1p20V_27C, 125 °C | 1.26 | 1.04 | 26786 | 23429 |

The corner fell from 2.88 to 2.39 CPU-minutes (17%) and its iterations by 15%, short of the quarter that was aimed at. The range figures of both runs are listed below.

| point | f_low (MHz) | f_high (MHz) | overlap (%) |
|---|---|---|---|
| typ_1p20V_27C, -40 °C | 249.61 | 853.68 | 67.28 |
| typ_1p20V_27C, 125 °C | 254.88 | 801.41 | 65.08 |
| slow_1p14V_125C, -40 °C | 204.05 | 744.22 | 60.98 |
| slow_1p14V_125C, 125 °C | 208.74 | 704.31 | 59.92 |

The slow corner was run once with the change (`signoff sim signoff/nevlock.toml oscillator --corner slow_1p14V_125C --at temp=-40,125 -j 1`). Its figures equal those of the last CI run, and it took 1.19 and 0.94 CPU-minutes against 5.21 for the corner in CI, where the machine was far more loaded.

## 4. Changes not kept

The sweeps' readings carry a noise of about 0.1 to 0.2% from where a window falls. Each segment is read from about five single periods at 30 points a period, and single periods scatter by ±0.25% around the segment's mean. Moving band 7's window at code 255 from 6 to 6.5 ns after the kick read it 0.10% higher at -40 °C and 0.19% higher at 125 °C (baseline waveforms, typ_1p20V_27C). Any change to a sweep's step or window times therefore moves its figures by about as much as the 0.1% that they were held to.

| change tried | finding |
|---|---|
| probe window from 3 ns after the kick, not 6 ns | the probe's reading sets the first sweep's step and windows, and f_high moved by -0.05 and +0.07%, band 6 at code 255 by -0.22% and one overlap by -0.39 points (full run at typ_1p20V_27C) |
| band segments settling 0.35 ns and one period, not 0.7 ns | frequencies up to 0.06% higher, for about 4% of the sweeps' simulated time (read again from the baseline waveforms) |
| windows of 1.25 periods, not 1.5 | frequencies within 0.04%, but only about three single periods a window on average, the least that a reading accepts. One-period windows failed that count |
| no gmin stepping for the start run (`optran 1 0 1`) | the same reset state at typ_1p20V_27C and slow_1p14V_125C, but at ff, 1.26 V and -40 °C source stepping failed where gmin stepping converges, and the run started from another state |
| transient operating point from zero (`optran 0 0 0`) | another reset state at -40 °C (the DAC's mirror gate at 1.18 V against 1.01 V, ring starting at 55.4 ns against 50.3 ns), and no operating point at 125 °C |
| start run at 7 points a period | 10% fewer iterations in its transient, but a first crossing of main at 48.1 ns that the 10-point run does not show |
| saving only the four taps | identical waves and no measurable change in CPU |

The start run's 200 ns were left as they are, since the ring starts at 85.8 ns at slow_1p14V_125C and 125 °C. One ngspice session for the probe and both sweeps would save two parses of 1.1 CPU-s at each point and was not tried. The step of each band's segment cannot follow its own frequency, because ngspice holds one step limit for the whole transient, and two runs a code were already tried and dropped.
