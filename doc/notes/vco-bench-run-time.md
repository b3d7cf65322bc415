# Oscillator bench: run time

The first oscillator bench ran 24 separate decks of 40 ns at a 20 ps step limit and took 13 minutes of CPU at the typical corner. With bias and idac in the deck a Newton iteration costs about 6.3 ms, against 2.7 ms for the vco and taps alone, so the DAC's cells and decoders carry more than half of the cost. Every operating point also needs dynamic gmin stepping, about 1.7 s each.

The bench now runs the top band's highest code first, with a cautious step and window, and takes every other run's step and window from that frequency. The other 23 runs share one ngspice session, each measuring from 4 ns after the kick over at least five periods at 50 points a period. One run from reset release, at 30 points a period, checks that the ring starts by itself. A corner then takes 380 to 490 s of CPU, which is still above its 3-minute share of the CI budget.

A 0.3% limit on the rms spread of the measured periods failed one run at the fast corner. At 50 points a period the numerical spread alone reaches 0.2 to 0.3%, so the limit is now 1%, which still rejects a ring that has not settled (3% and more).

With five codes a band the bench would have needed 41 runs. Each code now gets one run that starts in band 7 from a kick and steps the band bits down to band 0, measuring three periods in each band after 0.7 ns of settling. The band bits only step down, so each change switches one more cell into the ring, and its plate is pulled to vss by its switch at once rather than charged to vdd through its holder. The first code's bands are placed from the probe run, and every later code's from the band's two nearest measured codes, because the slope against the DAC current differs between bands and corners by more than the margin of a fixed guess (band 0 at slow and cold came out 11% below such a guess). Operating points and transient loads of the bias and DAC cells still dominate. At 40 points a period and with KLU a corner and temperature point takes 4.5 to 5.2 CPU-minutes on a shared machine, above its 3-minute share. 40 points a period read a band 7 frequency about 0.1% lower than 50 points do.

At ff, 1.26 V, wcs passives and 125 °C the bench stopped at code 128 because the periods of one band spread by 1.03% rms. The ring's first period after a band change runs about 1% short, and 0.7 ns of settling did not always cover it. Each band now waits 0.7 ns and one period before its window opens. The corner figures in the note on the range at both temperature ends were taken before this change.
