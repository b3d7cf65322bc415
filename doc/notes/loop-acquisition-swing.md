# Loop: the integral path hunts at the acquisition gain

The integral acquisition check presets the DAC 6 LSB either side of the settling run's lock code, closes the loop at the acquisition gain (1/2 LSB a decision) with the acquisition leg on, and reads the code over the last four logic clocks of a 0.5 us run. At typ_1p20V_27C (settling deck, landed design) the code read at every logic clock shows that the integral path does not settle at that gain. From 142.75 it held for four cycles, fell by 1/2 LSB a cycle to 134.25, 2.5 LSB below the lock code of 136.75, and was climbing back through 136.75 when the run ended, so the up run read a residual of 0.75 LSB. The same deck run by hand for 1.5 us kept hunting between 134.25 and 138.25 with a period of about 0.42 us (21 reference cycles) and no decay. The residual of a 0.5 us run therefore reads where the hunt happens to be, and could read up to about 2 LSB.

The bench now prints the code's span over the second half of each acquisition run (acquire_swing_lsb) and the time from which the code stays within 1 LSB of its final value. Not fixed here: in the sequencer, lock detection after 64 cycles in the window ends the acquisition gain, so the hunt matters only while it lasts and only if it leaves the window. A check of the integral path needs a reading that does not depend on the run's length, such as the hunt's centre against the lock code, or the acquisition gain stepped down as the sequencer does.

## Reading the hunt's centre

The bench now reads each acquisition run's code at every logic clock and finds the hunt's turns, where the code's 1/2 LSB steps change direction. The residual is the mean code over the last whole period, from the third-last turn to the last, against the settling search's lock code, and acquire_swing_lsb is that period's span. A triangle hunt has the same mean over any whole period, so the reading does not depend on where the run ends. A run with fewer than three turns has no whole period and fails. The runs last 0.9 us, which holds the approach from 6 LSB and one whole period of the 21-cycle hunt seen before, with four cycles to spare.
