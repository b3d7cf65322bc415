# Bias: temperature slope against the ring

The ring speeds up with heat at a fixed control current, by about 3.7% from 27 to -40 C and 6% from 27 to 125 C at the typical corner, and its frequency follows the current with a slope near 0.74 there. The base current must therefore fall by about 5% from -40 to 27 C and 8% from 27 to 125 C. The bias now takes a quarter of each branch's current from the PTAT resistor (XR1, 60 um) and three quarters from the CTAT resistors (XR2A and XR2B, 68 um). The drift is measured with benches/fixed_code.sp through `make drift POINT=...`, at band 4 and code 128.

## Failures met

- The first cut's blend was half PTAT, so the control current rose 14% from -40 to 125 C, and the fixed-code frequency drifted 21% (460.0, 496.5 and 557.8 MHz at the typical corner).
- With the smaller PTAT share the branch node sat lower, and the half-size kick release could no longer beat the kick's pull-up when cold. The kick stayed at 0.32 V and added 19% to the current at -40 C. The release is now a full copy of XD1 and the pull-up is twice as long.
- At fast, 1.26 V and 125 C the amplifier's input pair sat at 0.15 V while the mirror gate sat at 0.53 V, so the pair ran out of drain voltage and the 23 mV offset bent the hot end of the current. Both branches now return through XRL, which lifts the common mode by about 0.2 V.
- With the lift in place the bench's operating point failed at the typical corner and -40 C, with gmin and source stepping both giving up. Moving the release's source to the lift node cured that but latched the reference, with the kick held at the lift voltage, the mirror gate at 0 V and 300 uA out. The kick transistor's source is now on the lift node, so a kick at the lift voltage is off. The release went back to vss, because with its source on the lift node it left the kick 7 mV above the lift and the DAC bench's first operating point failed at the fast corner and -40 C.

## Results

The table below lists the band 4, code 128 frequency (schematic with estimated wire loads, `benches/drift.py`), measured with the release's source on the lift node. With the release on vss, as now, this branch's ring gives 500.5, 497.8 and 500.6 MHz at the typical corner (0.57%) and 613.8, 614.2 and 655.9 MHz at the fast corner (6.86%). The revised ring then gives 3.53% at the fast corner (583.3, 577.1 and 563.4 MHz), 3.68% at ff, 1.14 V and bcs (550.5, 546.5 and 531.0 MHz) and 1.12% at the slow corner (410.5, 406.0 and 406.0 MHz); its other points were not run again. The first figure of each pair uses ip/vco.sp as it stands on this branch, and the second the ring whose replica amplifier has a PMOS pair, a revision of the ring that moves its fast and hot end.

| point | -40 C (MHz) | 27 C (MHz) | 125 C (MHz) | spread (%) |
|---|---|---|---|---|
| tt, 1.20 V, typical passives | 501.1 / 487.0 | 498.2 / 482.1 | 501.8 / 479.3 | 0.71 / 1.61 |
| ss, 1.14 V, wcs | 416.3 / 410.9 | 412.5 / 406.4 | 415.0 / 406.4 | 0.90 / 1.12 |
| ff, 1.26 V, bcs | 614.4 / 584.1 | 614.6 / 577.7 | 658.5 / 567.9 | 7.17 / 2.85 |
| ff, 1.14 V, bcs | 571.3 / 551.2 | 569.8 / 547.1 | 580.1 / 536.1 | 1.81 / 2.82 |
| ss, 1.14 V, bcs | not run / 520.7 | not run / 512.6 | not run / 508.2 | not run / 2.46 |
| ff, 1.26 V, wcs | not run / 463.5 | not run / 460.7 | not run / 462.4 | not run / 0.61 |

With this branch's ring the fast corner misses the 4% bound at 125 C, where the ring's current slope collapses (the frequency rises 7% while the current falls 9%). The ring with the PMOS-pair replica amplifier holds every point under 2.9% in the table and under 3.7% with the release on vss.

The bias and DAC draw 0.344 mW at the typical corner with code 128, which excludes the control current itself (95 uA through the ring's reference load).
