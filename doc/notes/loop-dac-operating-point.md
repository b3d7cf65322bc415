# Loop: the DAC started from code 0

The first settling-run preset search put the ring 2% below the frequency that the characterisation predicted for the same code. The co-simulated logic gives its first output 0.15 ns after time zero, so the operating point saw every DAC line low, and the DAC started from code 0. Its divider gate node carries about 30 pF and recovers over 100 ns or more, so the free run ended before the current had settled. Each logic output is now held at its preset bit by an event gate until 0.5 ns, so the operating point already has the preset code. The same preset then gave 500.05 MHz against the 500 MHz predicted.
