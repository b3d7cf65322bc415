# Logic: acquisition from a large frequency error

The sampler decides the sign of the phase error, not of the frequency error. Beyond the proportional path's hold-in, about 1% of frequency with the acquisition leg on, the phase slips through whole reference cycles and the decisions come out nearly balanced, so the accumulator drifts at a small fraction of its 1/2 LSB step. The first rail case in the logic bench slowed the ring by 12% after the preset and expected the accumulator to reach the top rail. It climbed only about five codes per microsecond and the acquisition time-out of 1024 cycles arrived first.

Acquisition therefore relies on the preset landing within the pump's hold-in, which one count of 128 cycles (0.8%) meets. The rail cases now move the lock point to code 250 before the preset and then 0.8% beyond the top code, where the accumulator runs to the rail at the full step. A target outside every band is found by the time-out rather than by the rail, so cal_fail comes 49 µs after reset with a 31.5 MHz reference at N = 8, and 23 µs with a 70 MHz reference at N = 12.

The same phase pull-in can hold a rail for 32 decisions when the lock point lies within about 1.5 LSB of it, because the accumulator follows the initial phase error's sign for up to 50 cycles while the saturated pump pulls the phase in. In the logic bench a lock point at code 254 of band 4 moved to band 5 and locked there 21 µs after reset, and a lock point at 253 locked in band 4. Band search alone never places a lock point there, since the nearest centre lies within 8.1% of the target, but a ring that drifts between band search and the preset can.
