# Divider: div_half as a level lost leading references

The first description of div_half was a level, high from the mid-count until one cycle before div_main. The reference flop is edge-triggered and held clear by that level, so a reference edge arriving in the second half of the count was lost, ref_t stayed low through the next window, and the detector lowered the frequency although the reference led. That is the duty-dependent sign error of the plan's fault DR-5 in another form. div_half is now a one-cycle pulse at the mid-count from a dffr clocked by cnt, so a reference in the first half of the count is cleared before the next window and one in the second half sets ref_t and is seen as leading, out to half a reference period either way. The settling run's fitted divider gives the same pulse.

The claim of a right sign out to half a reference period holds on the trailing side only. The detector duty bench, with the whole divider at N = 10 at typ_1p20V_27C, finds the decision early with the reference leading by 9.0 to 9.8 ns, since the one-cycle pulse ends about 8.8 ns ahead of main and a reference edge inside it is lost (see the note on the detector's duty flip).
