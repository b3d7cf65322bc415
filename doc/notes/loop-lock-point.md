# Loop: the settling model locked 84 ps away from the transistor loop

At typ_1p20V_27C the settling run locked with div_main 33.7 ps after ref_t, while the transistor run's offset went from +52 ps through zero towards about -55 ps at 0.87 of the error a cycle. The bench judged the transistor run by "shrinks without changing sign", so it failed a loop that was converging.

A rerun of both decks with the detector's nets saved (div_lead, div_lag, e1, e2, ref_c) gave three causes:

- Window place: the transistor retimers put div_lead 381 ps before div_main and div_lag 428 ps after it, so the window's middle sits 23.5 ps after div_main. The model put both at 400 ps.
- Edge speed: the retimer outputs rise in 117 ps (div_lead) and 147 ps (div_lag), 20 to 80%, against 37 ps in the model. The detector's gates answer slow edges later: e1 starts 126 ps after div_lead rather than 94 ps, and e2 ends 177 ps after div_lag rather than 142 ps. Together these move the point where e1 and e2 are equally wide from +36 ps (model) to -19 ps (transistors).
- Preset: the transistor free run read the ring between 16 and 24 ns, while the control node was still settling from the start of oscillation with a time constant of about 3.3 ns. The ring then ran about 160 ppm faster than the preset search had read, which moved the transistor loop's lock point a further 25 to 30 ps down.

Fix: the bench measures the transistor divider's edge places and rise times at the corner (vco, taps and divider at the 500 MHz control current, loaded as in the top level) and the model copies them; the divider's reset is released at 40 ns, so the preset search reads the ring after its control node has settled; and the transistor run is judged on its approach to its own lock point (a fit of offset(k) = lock + a r^k), with the sampler's sign checked outside a 20 ps band around zero.

After the fix the model and the transistor loop agree at fast_1p26V_m40C (lock points 1.8 ps apart) but not at slow_1p14V_125C (68 ps apart, the transistor loop's own lock point lower). A free run of the whole transistor top at typ_1p20V_27C, with the reference held back and the divider in reset, showed why: with ictl and ibias constant to a microvolt, the ring's frequency rose by 0.063 MHz (126 ppm) from 40 to 290 ns and was still rising. A run of vco and taps alone showed the band bank's bottom plates of the cells that are off (b1 to b4 in band 4) floating, with no DC path but the off switch's junction: they moved from -33 mV to +49 mV over 0.4 us, still moving. The two runs point to these plates as the cause of the drift; that link is inferred, and no run with the plates held has been made. The preset search reads the ring in its first 45 ns, so the transistor loop sees a ring that keeps speeding up, and the twelve-cycle fit puts its lock point low. The gap is largest at 125 C and smallest at -40 C, as a drift driven by junction leakage would be; the drift was not simulated at those corners on its own. Not fixed here: the bank's off plates need a defined DC level, which changes the oscillator's bands and is work for the oscillator itself.

At slow_1p14V_125C the transistor run still fails its sampler check: the sampler calls late at -28.1 ps and early at -34.1 ps, so it balances near -31 ps, outside the 20 ps band. The divider's outputs there rise in 161 ps (div_lead) and 207 ps (div_lag), and the window's middle sits 29.6 ps after div_main. Not fixed here: the divider's outputs need buffers of equal delay and fast edges.
