# Oscillator: narrow bands at fast and hot

At ff, 1.26 V, bcs and 125 °C every band spanned only 12.5 to 13.1% of its low frequency, against 20 to 22% at the typical corner, so the least overlap fell to 8.5% and band 0 at code 0 stayed at 433.2 MHz.

The DAC was not the cause. Its output current still rose by the designed ratio from code 0 to code 255 at that corner. The ring's own slope d ln f / d ln I, measured with a bench current mirror in place of the bias and DAC, had fallen from 0.71 at typical to 0.45 there.

The replica amplifier was the cause. Its NMOS pair took ictl as input and drove vbn, the tails' gate. At fast and hot ictl rises to 0.77 V while vbn falls to 0.46 V, so the pair's common source sat at 0.37 V and the output device had only 0.1 V across it. With that device in triode the amplifier's gain collapsed, the replica node missed ictl by 42 mV at code 0 and by 12 mV at code 255, and the tail current grew less than the control current from code to code.

Narrower tails raise vbn, but they ran out of drain voltage at slow and cold, where the replica then missed ictl by 10 to 38 mV the other way. The amplifier now has a PMOS pair biased from ictl at a quarter of the control current and an NMOS mirror load near the tails' current density, so vbn may sit anywhere below ictl and the load's gate follows vbn over the corners. The replica node now sits 3 to 5 mV above ictl at every corner and code, and the slope at fast and hot is back to 0.65.
