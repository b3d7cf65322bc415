# Drawn ring: phase wiring and speed

The first complete layout of the ring passed DRC and LVS but ran at only 600.6 MHz at slow_1p14V_125C and 125 °C, and 609.8 MHz at −40 °C, against the 600 MHz row (ring bench, `signoff sim signoff/vco.toml ring`, extracted layout, capacitance only). The same bench on the schematic with the estimated wire loads gives 758.7 and 787.2 MHz, and 848.0 MHz at 125 °C without them (`--schematic`, so without the estimates). A phase node holds only about 40 fF, so each femtofarad on it costs about 2.5% of the frequency.

The extracted phases each carried 23 to 34 fF of wiring. Two things gave most of it. The ten phase tracks ran side by side on Metal4 at a 0.6 µm pitch, all lengthened to the longest span of 51 µm, so neighbouring tracks coupled by 3 to 6 fF. And each stage's two bank straps on TopMetal1, 37 µm long, faced each other 1.68 µm apart, so the stage's complementary outputs coupled by 3.4 fF, which counts twice when the two swing against each other.

Each part was weighed by dropping its capacitors from the extracted netlist of the second cut (tracks already on Metal4 and Metal5) and running the deck by hand at slow_1p14V_125C and 125 °C.

| capacitors dropped from the phases | ring frequency |
|---|---|
| none | 606.0 MHz |
| between complementary phases | 647.4 MHz |
| to vdd and vss | 668.1 MHz |
| to the bank cells' bottom plates | 612.2 MHz |
| every wiring capacitor of the phases | 784.6 MHz |

The fixes, in order, with the bench's figure at slow_1p14V_125C and 125 °C after each:

| change | ring frequency |
|---|---|
| first cut | 600.6 MHz |
| tracks 0.2 µm wide on Metal4 and Metal5 in turn | 606.0 MHz |
| bank capacitors at each column's outer edges, S3 mirrored | 659.1 MHz |
| tracks sharing slots end to end, 1.08 µm apart, neighbours ordered by phase | 665.1 MHz |

With the capacitors at the outer edges a stage's two straps lie 22 µm apart. Straps still face each other across a column boundary, and S3 is drawn mirrored so that those pairs are 36 or 72 degrees apart (p0 and p9, p4 and p6, p1 and p3, p8 and p7), where the coupling costs little. Two wires that never overlap share a track slot, and four short spans are lengthened into the replica or past the last column, so every phase still has a wire of the same length.

The remaining wiring is 20 to 23 fF a phase, 10 to 13 fF of it to vdd and vss under the tracks and along the outputs' Metal3 risers over the loads, and about 3 fF between the straps at each column boundary. p2 and p5, at the ends of the row, have no strap beside them and carry 2 to 3 fF less.

## Final layout

The extracted figures come from `signoff run -j 2 signoff/vco.toml` on the layout with the end dummies (capacitance only). The schematic figures come from hand runs of the same deck (benches/ring.sp) on ip/vco.sp as it stood with its estimated wire loads of 8 fF a phase and 40 fF on ictl.

| corner | extracted, −40 / 125 °C | schematic with estimates, −40 / 125 °C | extracted over schematic |
|---|---|---|---|
| typ_1p20V_27C | 722.1 / 709.1 MHz | 827.9 / 805.6 MHz | 0.87 / 0.88 |
| slow_1p14V_125C | 682.3 / 665.1 MHz | 787.2 / 758.7 MHz | 0.87 / 0.88 |
| fast_1p26V_m40C | 775.4 / 747.9 MHz | 883.6 / 845.4 MHz | 0.88 / 0.88 |

The least margin over the 600 MHz row is 65.1 MHz, at slow_1p14V_125C and 125 °C.
