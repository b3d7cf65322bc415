# Temperature hold: fixed-code drift

The model bench reads the DAC's headroom while the die ramps from one end of -40 to 125 °C to the other after band search at the first end. At the typical corner, with the DAC widened to 54% of the base current, the least headroom was -109 LSB, against the specification's 16 LSB. The code ran past a rail in both directions. After band search at 125 °C a target at 457.8 MHz sat at code 195.5 of band 2 and needed code 364 at -40 °C, and after band search at -40 °C a target at 411.2 MHz went from code 75.8 of band 4 to -64 at 125 °C. The slow and fast corners gave -118 and -105 LSB.

The cause is the fixed-code drift. At band 4 and code 128 of the typical corner the ring runs at 443.6, 479.7 and 538.7 MHz at -40, 27 and 125 °C, a rise of 21% over the range. The control current itself rises 14% over the range (90.2 to 102.9 µA at code 128), which alone gives about 10% at the measured slope of 0.75. The ring at a fixed current adds the rest. The DAC's reach is about 15% above and 17% below mid-code, so a drift of 21% can't be followed from either end.

The fix is the one the plan gives: the base current's temperature slope must be set against the ring's, so that the current falls by about 13% from -40 to 125 °C and the whole fixed-code drift stays under 4%. With the bias's new temperature slope the control current at code 128 runs 100.6, 95.4 and 87.5 µA at -40, 27 and 125 °C, band 4 at code 128 runs 503.0, 497.9 and 492.7 MHz, and the least headroom is 39.2, 29.2 and 34.5 LSB at the typical, slow and fast corners, so the row is met. At the typical corner the worst case is a target at 542.7 MHz in band 4, at code 187.9 at -40 °C and 215.8 at 125 °C.
