# Spine: the kit's wire resistor was not resolved by sign-off

The first sign-off run stopped every loop row with "the schematic of clkbuf has no .subckt Rparasitic, which clkbuf uses". signoff treats the kit's cparasitic as a wire element but looks for Rparasitic among the subcircuits it is given, and does not find it in the kit's netlists. The spine's three 25 Ohm resistors were then written out in clkbuf as the body of the kit's Rparasitic, which left plain resistors and a load that is the customer's inside the IP.

The spine is now the bench's load. clkbuf ends at its output stage, and the loop bench's decks hang the spine on that output as three pi sections of the kit's cparasitic and Rparasitic (83, 167, 167 and 83 fF, three 25 Ohm sections), which the decks take from the corner header's resistor library. A driver and spine run at 500 MHz, with the spine once inside clkbuf and once in the deck, gave the same edges and clkbuf power to the digits printed at each corner:

| corner | spine rise, 20 to 80% (ps) | spine fall (ps) | far-end rise (ps) | clkbuf power (mW) |
|---|---|---|---|---|
| typ_1p20V_27C | 61.42 | 55.24 | 66.99 | 0.5592 |
| slow_1p14V_125C | 92.15 | 85.40 | 100.25 | 0.5315 |
| fast_1p26V_m40C | 40.29 | 38.87 | 44.64 | 0.5860 |
