# Oscillator: range at both temperature ends

The range rows are judged at both temperature ends of every corner. This ring speeds up with heat at a fixed control current, so it is fastest at fast and hot and slowest at slow and cold. On the landed schematic band 0 at code 0 stayed at 433.2 MHz at ff, 1.26 V and 125 °C, the least overlap there was 8.5%, and band 7 at code 255 reached only 609.3 MHz at ss, 1.14 V and −40 °C.

Three things were mended in the ring. The narrow bands at fast and hot came from the replica amplifier (see the note on narrow bands at fast and hot). The bank's holders first cost a quarter of the top band's frequency through their gate capacitance (see the note on the bank's holders). With the DAC's span widened to 54% of the base current and the bias's temperature slope set against the ring's, the fixed-code spread between fast and hot and slow and cold shrank, and the ring was then moved up. The 3.6 fF fixed cap on each phase is gone and the loads are 1.5 times the reference instead of 1.3, so the tails carry 3 I_ctl. The bank was fitted again for steps of 1.13.

At a fixed control current of 95 µA in band 4 the ring runs as below (schematic with estimated wire loads, the bench mirror in place of bias and DAC, 20.8 µm loads).

| process, supply | −40 °C | 27 °C | 125 °C | −40 to 125 °C |
|---|---|---|---|---|
| ss, 1.14 V | 415.3 MHz | 428.9 MHz | 456.6 MHz | +9.9% |
| tt, 1.20 V | 479.6 MHz | 495.0 MHz | 524.2 MHz | +9.3% |
| ff, 1.26 V | 554.4 MHz | 570.5 MHz | 599.8 MHz | +8.2% |

Its swing runs from vdd down to ictl, which sits one PMOS Vsg below vdd, so a lower threshold, hot or fast, gives a smaller swing and a faster ring at the same current. A base current that followed that Vsg over an rppd would cancel most of both the process and the temperature spread.
