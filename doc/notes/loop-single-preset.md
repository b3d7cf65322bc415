# Loop: one preset run leaves the transistor run off frequency

The transistor run now takes its preset code from the ring fit's interpolation and makes one free run, with no second preset. The fit's code is close at typ_1p20V_27C and off at the other corners, and the whole transistor top runs faster than the fit predicts:

| corner | fit's code | settling deck's searched code | free run at the fit's code (MHz) | transistor lock point (ps) | transistor spur (dBc) |
|---|---|---|---|---|---|
| typ_1p20V_27C | 137.625 | 137.375 | 500.60 | −83.6 | −52.98 |
| slow_1p14V_125C | 104.750 | 104.125 | 501.42 | −137.8 | −53.54 |
| fast_1p26V_m40C | 65.125 | 63.125 | 501.19 | −204.2 | −42.14 |

An earlier run at typ_1p20V_27C, whose ring fit had a 10 ps step limit, took code 137.000 (settling search 136.750) and found the lock point at −28.0 ps with a transistor spur of −50.90 dBc. The free-run frequencies are read before the first feedback edge, while the ring is still settling, so they are approximate. With the two preset runs of the earlier bench the lock points were −38.7, −90.4 and −21.2 ps. The proportional path holds the frequency error as a static phase offset, so the lock point moves by up to 200 ps, still inside the ±400 ps window, and the pump carries a net charge every cycle, which raises the transistor run's spur at fast_1p26V_m40C to −42.14 dBc against −56.11 dBc in the settling run. That spur figure reflects the bench's preset error more than the locked loop.

Not fixed here: the transistor run should take its preset from the settling deck's preset search, which is about 2.5 minutes into the bench and cheap, or make its second preset run again at about 2.3 CPU-minutes.

## Preset from the settling search

The transistor run now takes its code from the settling deck's preset search. The transistor top's free run at the fit's code still starts as soon as the fit is known, and its offset from the settling deck's free run at the same code, divided by the local slope of the search's last two codes, moves the searched code onto the transistor top. The transistor run starts when both runs are in, so no second transistor free run is made. The first feedback edge is scaled from the free run by the change in frequency (under 30 ps). If that puts the first offset more than half a ring period out, because a ring edge crossed the divider's release, the run is made again after a free run at its own code.

The transistor top's free-run frequency needs care. Its ring starts from initial conditions, and its first periods differ from the settled ones by up to 0.6%. At slow_1p14V_125C a first version fitted an exponential to all the periods before the first feedback edge. The fit read 501.17 MHz at code 170.250 against 500.17 MHz in the settling deck, so the run took code 168.125, which was 0.6 to 0.7 LSB too low. The transistor run then ran at 499.75 MHz and its lock point came out at +191.1 ps. The run's own first cycles gave the answer. With the loop barely acting, its periods were 2001.3 ps after the divider's release and 2001.4 ps over the first whole reference cycle. The free run's period right after the release was 1996.7 ps at code 170.250, a difference that matches the 2.125 LSB between the codes at 0.548 MHz per LSB to within 0.1 ps. The bench therefore reads the free run from 1.5 ns before the divider's release to its first edge. On the same free run this reads 500.91 MHz and gives code 168.625, about 0.15 LSB below the 168.75 to 168.8 that the transistor run's first cycles point to.

| corner | fit's code | settling search | transistor code | transistor lock point (ps) | transistor spur (dBc) | run |
|---|---|---|---|---|---|---|
| slow_1p14V_125C | 170.250 | 170.000 | 168.125 (exponential fit) | +191.1 | −48.07 | signoff sim, merged design |

At typ_1p20V_27C the release window still read the transistor top fast. The free run at the fit's code read 500.62 MHz after the release, while its periods were still lengthening, and the transistor run at the corrected code ran its first reference cycles at 2000.9 to 2001.0 ps (499.77 MHz) and found its lock point at +127 ps. The preset is now within about 0.5 LSB of the transistor top's lock code at both corners run, against 0.25 to 2 LSB before, but not yet within a small fraction of an LSB. Not fixed here: the free run needs a longer settled stretch after the release, or the transistor run's own first cycle should correct the code, which takes a second transistor run.
