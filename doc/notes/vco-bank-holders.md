# Oscillator: holding the bank's off plates

A bank cell whose NMOS switch is off left its cap_cmim bottom plate with no DC path but the switch's junction, and in a free run at the typical corner the plates wandered by tens of millivolts while the ring's frequency crept. Each cell now has a PMOS from its plate to vdd whose gate is the cell's own thermometer line, so it conducts exactly while the switch is off.

The first holder was a thin-oxide PMOS of 0.15 by 8 µm, which gives 380 kΩ at fast and cold. Band 7 at 90 µA then ran at 528 MHz instead of 708 MHz at the typical corner, and band 4 at 428 instead of 488 MHz. The holder's channel is a long RC line, and the kit's quasi-static model puts half its gate charge on the drain, about 4.5 fF to the thermometer line, so every off cell stayed half in the ring. The holder is now a thick-oxide PMOS of 0.15 by 3 µm. Its on-resistance is 347 kΩ at fast and cold and about 1 MΩ at slow and hot, and its admittance at 600 MHz is 3.0 µS with 1.2 fF, a quarter of the thin-oxide device's capacitance at the same resistance.

A held plate carries the ring's swing through its cap, and the holder's channel conducts more while the plate is above vdd than while it is below. The plate therefore settles below vdd by about the square of its swing over four times the holder's overdrive, which is roughly 60 mV at the typical corner. The offset is set within about 10 ns by the holder and the plate's capacitance and does not move afterwards.

The free run (`make freerun`, band 4, 95 µA from a bench mirror, 1 µs, schematic with estimated wire loads) gives the figures below. Drift compares the mean period of 160 periods from 100 ns with that of 160 periods from 560 ns.

| corner | frequency | drift | off plates below vdd |
|---|---|---|---|
| typ_1p20V_27C | 512.80 MHz | −7.7 ppm | 58.3 to 60.9 mV |
| slow_1p14V_125C | 469.72 MHz | −27.9 ppm | 59.7 to 62.2 mV |

Neither corner meets 50 mV at the plates, for the reason above, and the slow corner misses 10 ppm of drift. On the ring before its loads were widened the same deck gave −68.8 ppm at typical and −0.9 ppm at slow and hot, while the control nodes stayed constant to 10 µV and the plates to 1 mV after 100 ns. Numerical timing noise of the zero crossings has not been separated from a real drift, and a run at half the time step has not been made.

## Leakage against the holder

The switches' leakage was suspected of pulling the off plates down against their holders. The free-run deck's circuit was solved at its operating point, where the ring does not run, and then run for 60 ns from the kick (hand runs, schematic, band 4, 95 µA). The plates of the p0 bank read as follows.

| corner | operating point, below vdd | 40 to 60 ns, below vdd | plate swing | p0 swing |
|---|---|---|---|---|
| typ_1p20V_27C | 0.01 mV | 58.0 to 58.3 mV | 0.526 V | 0.565 V |
| slow_1p14V_125C | 0.10 to 0.16 mV | 64.0 to 64.5 mV | 0.530 V | 0.564 V |

Leakage moves the plates by under 0.2 mV even at 125 °C. The offset appears only with the ring's swing on the plate, from the holder's rectification described above, so curing the leakage would not bring it under 50 mV. The holders were left unchanged.
