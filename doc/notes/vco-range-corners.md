# Oscillator: range at both temperature ends

The range rows are judged at both temperature ends of every corner. This ring speeds up with heat at a fixed control current, so it is fastest at fast and hot and slowest at slow and cold. On the landed schematic band 0 at code 0 stayed at 433.2 MHz at ff, 1.26 V and 125 °C, the least overlap there was 8.5%, and band 7 at code 255 reached only 609.3 MHz at ss, 1.14 V and −40 °C.

Three things were mended in the ring. The narrow bands at fast and hot came from the replica amplifier (see the note on narrow bands at fast and hot). The bank's holders first cost a quarter of the top band's frequency through their gate capacitance (see the note on the bank's holders). With the DAC's span widened to 54% of the base current and the bias's temperature slope set against the ring's, the fixed-code spread between fast and hot and slow and cold shrank, and the ring was then moved up. The 3.6 fF fixed cap on each phase is gone and the loads are 1.5 times the reference instead of 1.3, so the tails carry 3 I_ctl. The bank was fitted again for steps of 1.13.

At a fixed control current of 95 µA in band 4 the ring runs as below (schematic with estimated wire loads, the bench mirror in place of bias and DAC, the final 24 µm loads).

| process, supply | −40 °C | 27 °C | 125 °C | −40 to 125 °C |
|---|---|---|---|---|
| ss, 1.14 V | 429.7 MHz | 443.0 MHz | 469.6 MHz | +9.3% |
| tt, 1.20 V | 497.1 MHz | 511.8 MHz | 538.8 MHz | +8.4% |
| ff, 1.26 V | 573.1 MHz | 588.3 MHz | 614.3 MHz | +7.2% |

Its swing runs from vdd down to ictl, which sits one PMOS Vsg below vdd, so a lower threshold, hot or fast, gives a smaller swing and a faster ring at the same current. A base current that followed that Vsg over an rppd would cancel most of both the process and the temperature spread.

The oscillator bench on the final schematic (bias, DAC, ring and taps with estimated wire loads, `signoff sim signoff/nevlock.toml oscillator --corner NAME --at temp=-40,125`) gives the figures below.

| corner | temperature | f_low | f_high | least overlap | band spans | CPU |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | −40 °C | 251.50 MHz | 855.78 MHz | 66.74% | 40.97 to 42.67% | 6.01 min |
| typ_1p20V_27C | 125 °C | 256.88 MHz | 801.70 MHz | 64.59% | 35.30 to 37.27% | 5.15 min |
| fast_1p26V_m40C | −40 °C | 311.26 MHz | 977.52 MHz | 70.03% | 40.37 to 42.71% | 7.55 min |
| fast_1p26V_m40C | 125 °C | 315.58 MHz | 905.82 MHz | 63.91% | 33.87 to 35.91% | 5.63 min |
| slow_1p14V_125C | −40 °C | no result | 749.99 MHz in band 7 at code 255 | no result | no result | no result |
| slow_1p14V_125C | 125 °C | 209.32 MHz | 708.08 MHz | 59.90% | 35.39 to 37.44% | 5.18 min |

At slow and −40 °C the operating point of the bias and DAC did not converge at code 192, so the bench stopped after code 255. With the ring and taps replaced by a 6 kΩ load the bias and DAC alone failed to converge there too, at code 192 and at code 255, with singular-matrix warnings at an internal node of the bias's XR2B, so the fault lies in the control path rather than in the ring. The band 7 figure there comes from the bench's own probe run at code 255.

The crossings were run through `benches/lib/header.py` options on the same schematic, outside CI.

| crossing | f_low | f_high | least overlap | band spans | CPU | bench |
|---|---|---|---|---|---|---|
| ff, 1.14 V, 125 °C, bcs | 298.43 MHz | 856.40 MHz | 64.39% | 33.41 to 35.29% | 5.70 min | before the settling change |
| ff, 1.26 V, 125 °C, wcs | 242.54 MHz | 786.09 MHz | 61.46% | 34.65 to 37.09% | 6.77 min | after it |
| ss, 1.14 V, −40 °C, wcs | no result | | | | | the slow corner at −40 °C above |
| ss, 1.14 V, −40 °C, bcs | no result | | | | | operating point failed in the probe run |

Before the settling change the ff, wcs crossing stopped at code 128 on a 1.03% period spread.
