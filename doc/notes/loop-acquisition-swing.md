# Loop: the acquisition runs end in the integral path's second swing

The integral acquisition check presets the DAC 6 LSB either side of the settling run's lock code, closes the loop at the acquisition gain (1/2 LSB a decision) with the acquisition leg on, and reads the code over the last four logic clocks of a 0.5 us run. At typ_1p20V_27C (settling deck, DAC of the landed design) the code read at each logic clock shows that the integral path has not settled by then. From 142.75 it held for four cycles, fell by 1/2 LSB a cycle to 134.25, 2.5 LSB below the lock code of 136.75, and was climbing again through 136.75 when the run ended. The down run mirrors it. The residuals of 0.75 and 0.25 LSB therefore measure where the swing happens to be at 0.5 us, and a run of another length could read up to about 2.5 LSB.

The bench now prints, for each run, the time from which the code stays within 1 LSB of its final value, so a reading taken in mid-swing shows as a late time. Not changed here: the row's reading needs the swing to have died out, which takes a longer run or an end set by the code itself. make lock-long runs the acquisition for 1.5 us; it has not been run.
