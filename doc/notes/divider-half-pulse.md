# Divider: div_half as a level lost leading references

The first description of div_half was a level, high from the mid-count until one cycle before div_main. The reference flop is edge-triggered and held clear by that level, so a reference edge arriving in the second half of the count was lost, ref_t stayed low through the next window, and the detector lowered the frequency although the reference led. That is the duty-dependent sign error of the plan's fault DR-5 in another form. div_half then became a one-cycle pulse at the mid-count from a dffr clocked by cnt, so that a reference in the first half of the count is cleared before the next window and one in the second half sets ref_t and is seen as leading, out to half a reference period either way. The settling run's fitted divider gives the same pulse.

A one-cycle pulse taken from the count still ended half a cycle or more past the mid-state, about 8.8 ns ahead of main at N = 10 and 500 MHz, so a reference leading by 9.0 to 9.8 ns was lost inside it (see the note on the detector's duty flip). That pulse is now called mid and no longer reaches the reference flop alone. div_half is mid gated off by a copy of the lead retimer for even N, and halfnext gated off by a flop on lead's falling edge for odd N, so the clear ends on the lead edge T/5 before the mid-state and releases close to it once the flop and gates have switched. The divider check now measures where the clear ends against the instant N/2 ring periods before the main edge that raises div_main, and fails a release more than 0.2 T after it or 0.25 T before it, which catches a clear half a cycle off, as the one-cycle pulse gave.
