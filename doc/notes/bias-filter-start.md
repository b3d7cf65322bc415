# Bias filter: ring start after reset

With the filter's 26 pF cap_cmim and the DAC's thick-oxide mirror gates on ibias, the bias's 40 uA output diode had about 33 pF to charge after rst_n rose. The oscillator bench's start check (three rising edges of main in the last 25 ns of 200 ns from release, band 0, code 0) then failed at every corner and both temperature ends. Hand runs of the same start deck carried on to 1 us put the first edge of main at 93 ns at typ_1p20V_27C and 125 C, 429 ns at typ_1p20V_27C and -40 C, 566 ns at slow_1p14V_125C and 125 C and 737 ns at slow_1p14V_125C and -40 C, where ibias still sat 0.13 V under its working level at 400 ns. That is inside the 1 us that the lock-time budget gives the bias and ring start, but with little to spare at the slow corner, and the control current 1 us after release stood 8.2% short at typ_1p20V_27C and 30.1% short at slow_1p14V_125C (make idac-start).

## Fix

In reset a switched divider of two rppd (4 and 10 kOhm, on through a pmos at rst_n and an nmos at its complement) holds dio near 0.72 vdd, and the closed bypass carries that level to ibias and the filter cap. On release the divider lets go and the diode moves ibias by the last tens of millivolts only. The divider draws about 85 uA in reset and nothing after. Its ratio sits above the diode's working level at every corner but the slowest and coldest, so the control current starts high and falls back, which brings the ring up at once.

## Results

Schematic, start deck of the oscillator bench at band 0 and code 0, 200 ns from release: 9, 4, 7 and 6 rising edges of main in the last 25 ns at fast_1p26V_m40C and -40 C, slow_1p14V_125C and -40 C, slow_1p14V_125C and 125 C and typ_1p20V_27C and -40 C (three are needed). A first try at 0.62 vdd left only two edges at slow_1p14V_125C and -40 C.

`make idac-start` (code 128, rst_n released at 1 us), current against its settled value:

| corner | 1 us after release | 2 us after release |
|---|---|---|
| typ_1p20V_27C | 0.40% high | 0.09% high |
| slow_1p14V_125C | 2.63% high | 0.02% high |
| fast_1p26V_m40C | 0.12% high | 0.12% high |

Band search starts 2 us after release, when every corner is within 0.13%.
