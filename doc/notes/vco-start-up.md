# Oscillator: start-up in simulation

The first oscillator runs started the transient from the operating point with constant sources. At the typical corner the ring left its balanced operating point within 4 ns on rounding noise alone, but at the slow corner in band 0 it sat there for the whole 28 ns run, because an exactly balanced ring is an equilibrium that only noise can leave and ngspice's devices are silent. A 2 fF cap_cmim was added on p5, so the common-mode settling at power-up becomes a differential kick. It sits on stage 0, whose delay moves no tap against another, so lead, main and lag stay evenly spaced.

From reset release the ring starts at 24 ns at the typical corner and at 37 ns at the slow corner, where the bias takes 15 ns to leave its off state and the 2.2 pF control node then charges from 0.91 V. The oscillator bench keeps one such run per corner (band 0, code 0, 60 ns) and fails if main has fewer than three rising edges in its last 15 ns. The bias current is still settling at the end of that run, so its frequency is not used.

Every measuring run starts instead from the operating point with a 300 µA, 0.1 ns current pulse out of p0. An `.ic` on p0 and p5 did the same job but took the operating point from 233 to 513 Newton iterations. After either kick the period first sits 1 to 1.5% off and settles with the control-node pole of about 3 ns, because the ring's start moves the gate charge of the ten control PMOS and ictl moves by 2 mV. Raising the replica amplifier's tail from about 20 µA to 3/4 of I_ctl did not shorten this. From 4 ns after the kick the measured frequency is within 0.15% of the one measured from 6 ns, and the bench measures from there.
