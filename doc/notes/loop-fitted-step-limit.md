# Loop bench: step limit of the fitted-ring decks

The settling deck and the two acquisition decks run the fitted ring, taps and divider with every other block of the loop on transistors. Their transient step limit was 40 ps, and in the typical corner's settling run 13,120 of the 20,505 accepted points sat at it. They covered 525 of the run's 630 ns, between the edge clusters that follow each reference edge by up to 1.5 ns and lie around its falling edge 9 to 12 ns later. Nothing in the deck moves fast there, since the fitted ring's phases are held at mid-rail and its phase is an integrator node. The logic's d_cosim device sets the truncation tolerance to 1, so the truncation error sets the step at the edges. The limit is now 100 ps.

## Runs

The bench was run once at the typical corner on commit 23d21f2 (`signoff sim ... loop --corner typ_1p20V_27C`, schematic, fitted ring in the settling and acquisition runs). Its figures equal those of the last whole CI run (commit e17b4b5) at that corner. Its settling deck and its upward acquisition deck were then run again by hand with `ngspice -b` and the same .spiceinit, one folder a run, with only the step limit changed and `rusage all` added. Each run's data were read with the bench's own settling_run and acquire_run, with the runs themselves left out. The runs of a group were made side by side, on a machine that other benches shared, so CPU is compared only within a group. Newton iterations do not depend on the load. The decks are deterministic, so a second run at 40 ps gave the same figures to the last digit.

## Settling deck

The table below gives the settling run's printed figures and cost at each limit (hand runs of the settling deck, typ_1p20V_27C, schematic with the fitted ring). The first group ran 40, 100 and 200 ps together, and the second 20 ps, 40 ps and 100 ps together.

| step limit | 20 ps | 40 ps | 100 ps | 200 ps |
|---|---|---|---|---|
| settle_us | 0.300 | 0.300 | 0.300 | 0.300 |
| settling spur (dBc) | −53.29 | −53.30 | −53.29 | −53.29 |
| settling run locked | 1 | 1 | 1 | 1 |
| initial offset (ps) | 248.9 | 248.6 | 248.8 | 249.3 |
| final offset, span (ps) | −13.49, 1.96 | −13.30, 2.30 | −13.61, 1.92 | −13.60, 2.29 |
| frequency error (ppm) | −9.48 | −9.63 | −9.43 | −9.80 |
| fit over the first 11 cycles: lock point (ps), ratio | −14.0, 0.782 | −15.9, 0.785 | −15.4, 0.784 | −15.1, 0.783 |
| cycle offsets against 40 ps, largest and rms (ps) | 3.11, 0.78 | | 1.09, 0.38 | 0.89, 0.31 |
| cycle offsets against 20 ps, largest and rms (ps) | | 3.11, 0.78 | 2.47, 0.69 | 2.52, 0.67 |
| points accepted / rejected | 33,987 / 2,383 | 20,505 / 3,122 | 12,982 / 3,629 | 10,775 / 3,747 |
| Newton iterations | 94,359 | 68,817 | 56,045 | 53,830 |
| CPU-s, first group | | 229.0 | 181.9 | 192.9 |
| CPU-s, second group | 305.8 | 209.4 | 170.7 | |

The 30 cycle-by-cycle offsets of the wider limits move by 1.1 ps at most, with no drift from cycle to cycle. The 40 ps run lies further than that from a 20 ps run, by up to 3.1 ps at the second cycle, so the difference is the step's own timing error at the edges and not a loss from the wider limit. Every figure moved by a small fraction of its margin. The settling time did not move against its limit of 0.6 us, the spur moved by 0.01 dB against −30 dBc, and at 100 ps the frequency error and offset span by 0.2 ppm and 0.4 ps against the lock verdict's 100 ppm and 40 ps.

## Acquisition deck

The table below gives the upward acquisition run at each limit (hand runs of the acquire_up deck, typ_1p20V_27C, schematic with the fitted ring, the three side by side). The residual is read against the settling search's lock code, 128.500.

| step limit | 40 ps | 100 ps | 200 ps |
|---|---|---|---|
| the code's mean over the hunt's last whole period | 128.000 | 128.000 | 128.000 |
| hunt span, cycles, start | 126 to 130, 16, 0.395 us | 126 to 130, 16, 0.395 us | 126 to 130, 16, 0.395 us |
| acquire_up_residual_lsb | −0.500 | −0.500 | −0.500 |
| cycle offsets against 40 ps, largest and rms (ps) | | 0.91, 0.39 | 1.09, 0.38 |
| points accepted / rejected | 27,326 / 4,216 | 17,548 / 4,965 | 14,662 / 5,132 |
| Newton iterations | 92,306 | 75,945 | 73,300 |
| CPU-s | 299.5 | 241.4 | 245.4 |

The settling search's last free run and the upward acquisition run's free run read the same frequency to 10 Hz at all three limits (500.03599 and 503.91099 MHz), with the first feedback edge within 0.2 ps. They took 2,834, 2,025 and 1,862 and 2,873, 2,027 and 1,842 Newton iterations at 40, 100 and 200 ps.

## Choice

A 100 ps limit saves 19% of the settling run's Newton iterations and 18% of the acquisition run's, and 18 to 21% of their CPU in the side-by-side runs. A 200 ps limit saves little more in iterations and nothing in CPU, since more of its steps are rejected at the edges, so 100 ps was kept. Most of the cost stays in the edge clusters, whose steps the truncation error sets. At the costs of the last whole CI run (commit e17b4b5), about 7 CPU-minutes for each corner's settling run and 21 for the two acquisition runs, the cut comes to about 8 CPU-minutes of the run. That is an estimate, since no CI run has been made with the new limit.

## Fast corner

The loop bench was run once at fast_1p26V_m40C with the 100 ps limit (`signoff sim ... loop --corner fast_1p26V_m40C`, commit 23d21f2 with the new limit, schematic with the fitted ring in the settling run). Its settling deck was then run again by hand at 40 and 100 ps side by side. The table below sets them against the last whole CI run's figures at that corner (commit e17b4b5, 40 ps).

| figure | CI run, 40 ps | hand run, 40 ps | bench, 100 ps |
|---|---|---|---|
| settle_us | 0.280 | 0.280 | 0.280 |
| settling spur (dBc) | −54.76 | −54.78 | −54.74 |
| locked | 1 | 1 | 1 |
| final offset, span (ps) | | −5.52, 2.65 | −5.88, 2.56 |
| frequency error (ppm) | | −7.64 | −10.01 |
| fit over the first 11 cycles: lock point (ps), ratio | | −3.6, 0.763 | −3.6, 0.763 |
| cycle offsets against 40 ps, largest and rms (ps) | | | 0.85, 0.32 |
| points accepted / rejected | | 21,221 / 3,398 | 13,732 / 3,983 |
| Newton iterations | | 71,769 | 61,504 |
| CPU-s, hand runs side by side | | 226.3 | 187.6 |

The settling search's last free run read 499.98202 MHz with its first feedback edge at 30.59404 ns at both limits. The transistor run gave the CI run's lock point, ratio and spur (−15.6 ps, 0.760, −44.64 dBc), so the preset it takes from the search had not moved. The frequency error moved by 2.4 ppm against the lock verdict's 100 ppm and the offset span by 0.1 ps against 40 ps.
