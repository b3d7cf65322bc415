# Oscillator: range, band steps and tuning slope

The first ring, with 24 µm loads, 8 µm inputs at 0.26 µm and 0.1 µm of switch per fF in the band cells, ran at only 692 MHz in band 7 at 100 µA. Without the bank it ran at 825 MHz and without the taps' input gates at 943 MHz, so the off switches' junctions cost 16% and the taps 13%. The switches went to 0.05 µm per fF with two fingers, the taps' input pairs to 1 µm and the ring's inputs to 4 µm at minimum length, which brought band 7 to 813 MHz. The loads stay at 0.26 µm, the reference's length.

A binary-weighted bank cannot give equal frequency ratios, so the three band bits drive a decoder of kit cells into seven thermometer lines, and cell k is in while band < k. The cells are fitted by benches/sizing/ring_bank.py, which scales each cell by the step it should give over the step it gave. Two rounds give steps of 1.130 ± 0.001 at the typical corner.

With the bias and idac of the time, band 0 at code 0 reached 380 MHz at the fast corner against a 370 MHz target, while band 7 at code 255 had 13% to spare at the slow corner. Narrower loads (20.8 µm, so the tail carries 2.6 I_ctl) and a 3.6 fF fixed cap on each phase moved every band down by about 8%, and the bank was fitted again.

The tuning slope d ln f / d ln I is only 0.65 to 0.7. The 16/0.26 µm reference carries 5 to 7 µA/µm, where the PMOS loads work at a gm/ID near 9, so the symmetric load's conductance grows more slowly than the current. A band spans 20 to 22% over the DAC, so the 13% step leaves an overlap of 30% at the slow corner and 38% at typical. A wider DAC span or a reference at lower current density would give a steeper slope, but both are fixed by the control-node interface.
