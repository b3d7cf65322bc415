# DAC and bias: first-cut failures

- The bias amplifier's PMOS input pair sat in triode with the mirror gate at 0.65 V and left a 50 to 90 mV offset. A mirror in strong inversion (2.5 um / 2 um) moved the gate to about 0.45 V.
- A resistor across the beta-multiplier diode only steepened the temperature slope (1.95 times from -40 to 125 C). It was replaced by a blend of a rising and a falling current held by a transistor amplifier.
- The cascode's Vsg left the unit sources at 70 mV and halved the span. A wider cascode with a resistor-set gate fixed it.
- Channel-length modulation made a cell's current depend on its route, 0.22 LSB at 127 to 128. Sources of 8 um and cascodes of 4 um length brought it to 0.02 LSB.
- PMOS steering switches barely turned on at the slow corner (129 fell by 0.08 LSB), so the switches are NMOS. The NMOS divider-route switch turned off at fast and cold through body effect (a 2.7 LSB step), so it is a transmission gate.
- The output mirror in weak inversion bowed the transfer by 6.3 LSB. L = 8 um and a fixed 13 uA through the mirror brought it to 2.4 LSB.
- The DAC added 30% of the base on top of it, so mid-code sat at 1.15 times the base and its reach was only +9% and -9.5% in frequency. The output mirror now passes 2/5 of the DAC's current instead of 1/4, with the cell current raised 2% and the base mirror cut so that code 128 keeps its current. The span is 54.4% of the base (74.5 to 115.1 uA with the present bias), and band 4 runs at 415.2, 498.2 and 573.1 MHz at codes 0, 128 and 255 (typical corner, 27 C, schematic), a reach of -16.7% and +15.0%.
- The bias's temperature slope was set against the ring's, a quarter PTAT and three quarters CTAT, with a lifted branch return and a kick that lets go at every corner. Its failures and the drift at each corner are in the note on the bias's temperature slope.
- A code step at a unary carry overshot by up to 8.6 LSB and took about 50 ns to come within 1/4 LSB, mostly from the binary slices' drain charge moving between dump and out, which sat 95 mV apart. dump is now held at out's level, the cascodes have a gate bias of their own, the slice switches are smaller and each cell's drain is driven across its route change by a cap on its divider select. The worst overshoot is now 0.05 to 0.34 LSB over the three corners.
- Open: from 20 ns after a carry step the current still lies up to 0.36, 0.59 and 0.25 LSB from its final value at the typical, slow and fast corners, and the output mirror's own time constant keeps even an ideal 1 LSB step at 0.36 to 0.71 LSB at code 31. The note on the carry steps gives the figures, the cause and the changes tried.
