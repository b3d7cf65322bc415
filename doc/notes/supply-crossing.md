# Supply pushing at the crossings

The supply_pushing row reads the ring's frequency at band 4 and code 128 at the corner's supply and 50 mV either side, with the bias and DAC on the same supply. At ss with bcs passives and 1.14 V (`make oscillator-crossing POINT=ss_bcs`), the ring moved 1.750% per 100 mV at -40 C and 1.322% at 125 C, nearly all of it between 1.09 and 1.14 V. The three corners met the row, with 0.489% at slow_1p14V_125C and 125 C as the worst.

`make oscillator-crossing POINT=P CROSSING_TEMP=T SPLIT=1` adds two sets of pushing runs to the oscillator bench. In the first only the ring's supply moves (ring, taps, their loads and the band inputs), while the bias and DAC stay on a supply of their own (vddc) at the corner's value. In the second only vddc and the code and reset inputs move. The bench prints both as supply_push_ring_signed_pct and supply_push_control_signed_pct. The two parts add up to the whole within about 0.1% per 100 mV, since each is taken with the other supply at its middle value.

## Cause

The first split, on the cells of 8a0f046 (`make oscillator-crossing POINT=ss_bcs CROSSING_TEMP=-40 SPLIT=1` on eb13d64, schematic), is listed below in % per 100 mV, with the frequencies at 1.09, 1.14 and 1.19 V.

| run | 1.09 / 1.14 / 1.19 V (MHz) | pushing |
|---|---|---|
| whole supply | 594.870 / 602.385 / 605.413 | 1.750 |
| ring's supply only | 590.953 / 602.385 / 607.458 | 2.740 |
| bias and DAC's supply only | 606.802 / 602.385 / 600.189 | -1.098 |

At 125 C the hand runs described under Attempts read 1.340 for the whole supply, 1.136 for the ring's and 0.207 for the bias and DAC's on the same cells.

The ring part comes from the stage tails. Operating points at ss, bcs and -40 C with the bias and DAC held at 1.14 V put the replica's tail (rtail) at 0.166 V and a balanced stage's tail at 0.099 V at 1.09 V, against a saturation voltage of 0.16 V. The tail node sits one input-pair Vgs (0.92 V with body effect) under the input's high level, so it follows the supply and the tails' current with it. The replica sets the tails from its own fully switched state, so it does not correct a stage's current through a transition.

The control part comes from the bias's PMOS mirror. At 10 by 4 µm, ss and -40 C it needed 0.28 V of drain, while nad and dio left XMPA 0.20 V and XMPO 0.22 V at 1.09 V. XMPA then fell into triode, pg moved down to hold the branch current, and every saturated copy of pg gained current. The control current read 1.0139, 1.0042 and 0.9993 mA at 1.09, 1.14 and 1.19 V, and dio 867.3, 866.1 and 865.4 mV.

## Attempts

The figures below come from the bench's own pushing runs (`oscillator.supply_pushing`, band 4, code 128, the runs' step set for 600 MHz) on the attempt's cells, and from operating points of the same deck with an ammeter in ictl, all schematic and run by hand on the bench code of eb13d64.

### Ring, attempt 1: wider input pair (kept)

The input pair XM1 and XM2 went from 4 to 6 and 8 µm at minimum length, and the replica's XR1 with them (four copies). A lower Vgs lifts the tail node by the same amount.

| input pair | ring part at ss, bcs, -40 C | 1.09 / 1.14 / 1.19 V (MHz) |
|---|---|---|
| 4 µm | 2.733 | 590.912 / 602.392 / 607.373 |
| 6 µm | 0.983 | 596.543 / 601.981 / 602.461 |
| 8 µm | 0.246 | 587.949 / 590.221 / 589.399 |

At 8 µm rtail sits at 0.268 V and a balanced stage's tail at 0.136 V at 1.09 V. The ring runs 2% slower at band 4, and the top of the range 3 to 6% lower than in the datasheet's run on 69efe37. The 8 µm pair was kept.

### Bias and DAC, attempt 1: bias mirror at half density

Every PMOS on pg (XMPA, XMPB, XMPO, XMPT, XMPD, XMPV, XMSC) was made twice as wide at the same length, so the currents stay and the saturation voltage falls from 0.28 to 0.21 V at ss and -40 C. Four times the width was also run, and moved the control current +1.17% per 100 mV at ss, bcs and -40 C, against +0.10% at twice and -1.46% at the first width. With the 8 µm ring, twice the width gave:

| point | whole | ring part | control part |
|---|---|---|---|
| ss, bcs, -40 C | 0.321 | 0.248 | 0.067 |
| ss, bcs, 125 C | 0.578 | 0.089 | 0.509 |
| slow_1p14V_125C, 125 C | 0.173 | -0.043 | 0.206 |

The hot crossing then exceeded 0.5%, so this attempt alone was not kept. Its cause was in the DAC. pref sits one cell Vsg (0.80 V) under the supply, which left the cell reference's thick-oxide sink XMB2 and its cascode XKB2 only 0.29 V at 1.09 V and 125 C. XKB2 ran at 0.06 V and XMB2 at 0.233 V against its 0.226 V saturation voltage, so the cells' current rose 2.2% per 100 mV. A cascode four times as wide only brought that to 1.85%.

### Bias and DAC, attempt 2: thick-oxide mirrors at half density

The bias's output diode XMB0 and every thick-oxide mirror on ibias (XMB1, XMB2, XMV) were doubled, so ibias's overdrive falls and XMB2 needs 0.19 V at ss and 125 C. dio fell from 0.866 to 0.804 V at ss and -40 C. The control current then moved +0.14% per 100 mV at ss, bcs and 125 C, but -0.82% at -40 C. XMPO now had 0.29 V of drain, while XMPA, with nad unchanged, kept 0.20 V at the edge of triode, so the mirror's ratio still followed the supply. Not kept alone.

### Bias and DAC, attempt 3: branch drop set again (kept)

XRSA and XRSB set XMPA's and XMPB's drain against XMPO's. Their length was swept with attempt 2's cells, giving the control current's change in % per 100 mV at ss and bcs.

| XRSA, XRSB | -40 C | 125 C |
|---|---|---|
| 36.5 µm | +0.93 | +0.62 |
| 40 µm | +0.69 | |
| 44 µm | +0.20 | +0.39 |
| 46 µm | -0.22 | +0.28 |
| 48 µm | -0.82 | +0.14 |

46 µm (24 kΩ, 0.24 V) was kept. With the 8 µm ring the pushing read:

| point | whole | ring part | control part |
|---|---|---|---|
| ss, bcs, -40 C | 0.085 | 0.255 | -0.134 |
| ss, bcs, 125 C | 0.271 | 0.069 | 0.208 |
| slow_1p14V_125C, 125 C | 0.042 | -0.040 | 0.099 |
| slow_1p14V_125C, -40 C | 0.059 | | |
| typ_1p20V_27C, -40 / 125 C | 0.169 / 0.117 | | |
| fast_1p26V_m40C, -40 / 125 C | 0.238 / 0.193 | | |
| ff, bcs, 1.14 V, -40 / 125 C | 0.215 / 0.170 | | |
| ff, wcs, 1.26 V, -40 / 125 C | 0.303 / 0.259 | | |

The remaining control part at the hot crossing is XMB2's own output conductance at 1.09 V, which a working cascode cannot mend in 0.29 V.

## Final cells

Every figure in this section comes from the cells of e0193f2, schematic. The lock's corners are from `signoff sim signoff/nevlock.toml oscillator --corner C --at temp=-40,125`, with the pushing signed, in % per 100 mV.

| corner | temp | f_low (MHz) | f_high (MHz) | least overlap (%) | band spans 0 to 7 (%) | pushing | inside 1.14 to 1.26 V |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | -40 C | 248.65 | 823.94 | 70.06 | 44.8, 44.5, 44.4, 44.0, 43.5, 43.1, 42.8, 42.3 | 0.213 | 0.227 |
| typ_1p20V_27C | 125 C | 265.90 | 802.82 | 66.90 | 38.6, 38.4, 38.2, 38.0, 37.6, 37.3, 36.9, 36.3 | 0.129 | 0.132 |
| slow_1p14V_125C | -40 C | 216.98 | 783.73 | 67.59 | 45.9, 45.8, 45.6, 45.5, 45.1, 45.0, 44.4, 43.8 | 0.043 | 0.141 |
| slow_1p14V_125C | 125 C | 230.30 | 756.00 | 65.73 | 40.3, 40.2, 40.0, 39.9, 39.5, 39.4, 38.5, 38.0 | 0.064 | 0.086 |
| fast_1p26V_m40C | -40 C | 289.29 | 880.23 | 71.13 | 43.5, 43.1, 43.0, 42.5, 42.2, 41.9, 41.1, 40.7 | 0.263 | 0.282 |
| fast_1p26V_m40C | 125 C | 305.07 | 843.16 | 67.44 | 36.4, 36.2, 36.0, 35.7, 35.5, 35.1, 34.8, 34.2 | 0.187 | 0.216 |

The crossings are from `make oscillator-crossing POINT=P CROSSING_TEMP=T SPLIT=1`.

| crossing | temp | f_low (MHz) | f_high (MHz) | least overlap (%) | band spans 0 to 7 (%) | pushing | ring part | bias and DAC part | inside 1.14 to 1.26 V |
|---|---|---|---|---|---|---|---|---|---|
| ss_bcs | -40 C | 300.14 | 953.40 | 70.77 | 44.1, 44.0, 43.9, 43.7, 43.5, 43.2, 42.8, 42.1 | 0.057 | 0.238 | -0.209 | 0.003 |
| ss_bcs | 125 C | 318.17 | 922.14 | 68.32 | 39.0, 38.7, 38.5, 38.5, 38.3, 37.9, 37.4, 36.7 | 0.250 | 0.036 | 0.211 | 0.114 |
| ff_bcs_low | -40 C | 288.42 | 879.09 | 71.41 | 43.6, 43.4, 43.2, 42.9, 42.3, 41.8, 41.7, 41.3 | 0.221 | 0.102 | 0.088 | 0.182 |
| ff_bcs_low | 125 C | 304.36 | 840.90 | 67.61 | 36.5, 36.4, 36.1, 35.9, 35.6, 35.2, 34.9, 34.2 | 0.179 | 0.039 | 0.131 | 0.197 |
| ff_wcs | -40 C | 209.94 | 722.43 | 67.43 | 44.5, 44.2, 43.8, 43.4, 43.0, 42.6, 42.2, 41.3 | 0.325 | 0.222 | 0.097 | 0.365 |
| ff_wcs | 125 C | 218.76 | 679.91 | 63.38 | 36.8, 36.6, 36.5, 36.2, 35.9, 35.5, 35.2, 34.5 | 0.296 | 0.138 | 0.154 | 0.306 |

The worst pushing is now 0.325% per 100 mV at ff with wcs passives, 1.26 V and -40 C, and 0.263% at the lock's corners (fast_1p26V_m40C, -40 C), against 0.489% before. Each crossing took 4.9 to 5.9 CPU-minutes with the split runs, on one worker.

The model bench (`signoff sim signoff/nevlock.toml model --corner C`) and the pump bench (`signoff sim signoff/nevlock.toml pump --corner C`) gave the figures below.

| figure | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| jitter (ps rms, estimate) | 10.150 | 10.905 | 8.850 |
| by source: bias, reference load, replica, pump, DAC, ring (ps rms) | 0.77, 5.41, 5.56, 3.13, 2.39, 5.03 | 0.65, 5.79, 5.00, 3.23, 2.40, 6.49 | 0.76, 4.74, 5.24, 2.86, 2.16, 3.69 |
| bandwidth (MHz) | 2.093 | 1.900 | 2.270 |
| whole loop at half sigma (MHz) | 2.397 | 2.222 | 2.612 |
| peaking (dB) | 1.014 | 1.031 | 1.038 |
| lock time (µs) | 14.51 | 14.65 | 14.01 |
| temperature_hold (LSB) | 43.61 | 49.49 | 56.01 |
| pump_copy | 0.1415 | 0.1348 | 0.1489 |

The typical jitter rose from 9.43 ps in the datasheet's run on 69efe37 to 10.15 ps, against 15 ps, and no longer meets the 10 ps stretch goal. The bias's share rose from 0.47 to 0.77 ps and the DAC's from 2.10 to 2.39 ps after the mirrors went to half density. The ring's own share read 4.39 ps on 2c06892 and 5.03 ps on e0193f2, although the two differ only in the bias's pg diode, XMG and reset divider, and that spread of the estimate was not analysed.

The loop bench at slow_1p14V_125C (`signoff sim signoff/nevlock.toml loop --corner slow_1p14V_125C -j 2`) locked in band 5 at code 103 and N = 10, with a reference spur of -45.89 dBc, a model error of 8.4%, a settling time of 0.401 µs and 7.268 mW, in 26.57 CPU-minutes beside the crossing runs. Its integral_acquisition row gave no value there, since the bench runs the acquisition at the typical corner only, which is that row's corner.

## Start after reset

The wider bias mirror doubled pg's capacitance while the diode XMPD kept its current, so pg's pole fell by half and the reference loop rang after release. `make idac-start` (code 128, schematic) put the control current 0.34% above its settled value 2 µs after release at slow_1p14V_125C, against 0.02% before, and 0.15% and 0.05% above at typ_1p20V_27C and fast_1p26V_m40C. pg swung between 0.529 and 0.558 V from 0.6 to 1.8 µs after release. The filter's bypass lets go about 2 µs after release, and the filter then holds ibias's error for its 145 µs time constant. Twice the dominant cap XCA left the current 0.33% low at 2 µs. Twice XMPD's share of the mirror, with XMG at four units so amp stays on la's level, brought it within 0.014%, 0.086% and 0.108% at the slow, typical and fast corners (on e0193f2), which was kept.

dio's working level is 60 mV lower with the half-density diode, so the reset divider now holds it at 0.66 vdd (XRPD 7.9 kΩ) in place of 0.72 vdd. One microsecond after release the control current at slow_1p14V_125C stands 5.3% high, against 10.7% with the first divider and the ringing loop.

## Pushing inside the supply range

The bench also prints supply_push_in_range_pct, the larger pushing of the two 50 mV steps whose ends both lie inside the specification's 1.14 to 1.26 V. At a corner at 1.14 V that is the step from 1.14 to 1.19 V, at 1.26 V the step from 1.21 to 1.26 V, and at 1.20 V the worse of both. It carries no row. A run at a supply where neither step lies inside fails the bench rather than leave the figure out.
