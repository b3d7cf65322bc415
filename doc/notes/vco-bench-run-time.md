# Oscillator bench: run time

The first oscillator bench ran 24 separate decks of 40 ns at a 20 ps step limit and took 13 minutes of CPU at the typical corner. With bias and idac in the deck a Newton iteration costs about 6.3 ms, against 2.7 ms for the vco and taps alone, so the DAC's cells and decoders carry more than half of the cost. Every operating point also needs dynamic gmin stepping, about 1.7 s each.

The bench now runs the top band's highest code first, with a cautious step and window, and takes every other run's step and window from that frequency. The other 23 runs share one ngspice session, each measuring from 4 ns after the kick over at least five periods at 50 points a period. One run from reset release, at 30 points a period, checks that the ring starts by itself. A corner then takes 380 to 490 s of CPU, which is still above its 3-minute share of the CI budget.

A 0.3% limit on the rms spread of the measured periods failed one run at the fast corner. At 50 points a period the numerical spread alone reaches 0.2 to 0.3%, so the limit is now 1%, which still rejects a ring that has not settled (3% and more).
