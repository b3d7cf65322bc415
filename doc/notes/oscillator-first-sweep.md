# Oscillator bench: first sweep too short at slow and cold

At slow_1p14V_125C run at -40 C the oscillator bench stopped on band 0 at code 255 with two rising edges of main in its window, where three are needed. The bias's operating point had converged and the ring was running at about 288 MHz.

The first sweep (code 255) has no measured frequency for the lower bands, so it sizes each band's window from band 7's measured frequency and an assumed bank step. The step was the bank's design ratio of 1.13, but at ss, 1.14 V and -40 C the bands lie about 1.146 apart, so band 0 ran 10% below its prediction and its window, three periods with 10% margin, caught only two edges.

The first sweep now assumes a step of 1.16, which only lengthens its lower bands' windows. The later sweeps size their windows from each band's own measured codes, as before. With the change the bench gives 204.3 to 748 MHz and a least overlap of 60.2% at that point (`signoff sim signoff/nevlock.toml oscillator --corner slow_1p14V_125C --at temp=-40`, schematic).
