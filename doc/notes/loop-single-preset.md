# Loop: one preset run leaves the transistor run off frequency

The transistor run now takes its preset code from the ring fit's interpolation and makes one free run, with no second preset. The fit's code is close at typ_1p20V_27C and off at the other corners, and the whole transistor top runs faster than the fit predicts:

| corner | fit's code | settling deck's searched code | free run at the fit's code (MHz) | transistor lock point (ps) | transistor spur (dBc) |
|---|---|---|---|---|---|
| typ_1p20V_27C | 137.625 | 137.375 | 500.60 | −83.6 | −52.98 |
| slow_1p14V_125C | 104.750 | 104.125 | 501.42 | −137.8 | −53.54 |
| fast_1p26V_m40C | 65.125 | 63.125 | 501.19 | −204.2 | −42.14 |

An earlier run at typ_1p20V_27C, whose ring fit had a 10 ps step limit, took code 137.000 (settling search 136.750) and found the lock point at −28.0 ps with a transistor spur of −50.90 dBc. The free-run frequencies are read before the first feedback edge, while the ring is still settling, so they are approximate. With the two preset runs of the earlier bench the lock points were −38.7, −90.4 and −21.2 ps. The proportional path holds the frequency error as a static phase offset, so the lock point moves by up to 200 ps, still inside the ±400 ps window, and the pump carries a net charge every cycle, which raises the transistor run's spur at fast_1p26V_m40C to −42.14 dBc against −56.11 dBc in the settling run. That spur figure reflects the bench's preset error more than the locked loop.

Not fixed here: the transistor run should take its preset from the settling deck's preset search, which is about 2.5 minutes into the bench and cheap, or make its second preset run again at about 2.3 CPU-minutes.
