# Spine: the kit's wire resistor was not resolved by sign-off

The first sign-off run stopped every loop row with "the schematic of clkbuf has no .subckt Rparasitic, which clkbuf uses". signoff treats the kit's cparasitic as a wire element but looks for Rparasitic among the subcircuits it is given, and does not find it in the kit's netlists. The spine's three 25 Ohm resistors are now written as the body of the kit's Rparasitic, a resistor scaled by the corner factor res_rpara with the same temperature coefficient, so the model is unchanged and the loop rows are judged. The spine's rise time at 600 MHz was checked again after the change (95 ps, as before).
