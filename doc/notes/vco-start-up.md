# Oscillator: start-up in simulation

The first oscillator runs started the transient from the operating point with constant sources. At the typical corner the ring left its balanced operating point within 4 ns on rounding noise alone, but at the slow corner in band 0 it sat there for the whole 28 ns run, because an exactly balanced ring is an equilibrium that only noise can leave and ngspice's devices are silent.

A 2 fF cap_cmim on p5 first turned the common-mode settling at power-up into a differential kick. It slowed one side of stage 0's output, which is the lead tap, so it moved lead against main and lag in every part, and it is gone from the ring. The benches now start the ring themselves. The start run of the oscillator bench (band 0, code 0, 200 ns from reset release) puts a 20 µA, 0.1 ns current pulse into p0 every 5 ns as a stand-in for device noise, and fails if main has fewer than three rising edges in its last 25 ns. The bias whose temperature slope is set against the ring's leaves its off state more slowly than the first one. At ss, 1.14 V and 125 °C its output was still rising at 60 ns, and the ring had not started when the first 60 ns start run ended, at either temperature end. The run is therefore 200 ns long at 10 points a period of band 0's highest expected frequency, which is enough to count edges. The control current is still settling at its end, so its frequency is not used.

Every measuring run starts instead from the operating point with a 300 µA, 0.1 ns current pulse out of p0. An `.ic` on p0 and p5 did the same job but took the operating point from 233 to 513 Newton iterations. After either kick the period first sits 1 to 1.5% off and settles with the control-node pole of about 3 ns, because the ring's start moves the gate charge of the ten control PMOS and ictl moves by 2 mV. Raising the replica amplifier's tail from about 20 µA to 3/4 of I_ctl did not shorten this. From 4 ns after the kick the measured frequency is within 0.15% of the one measured from 6 ns, and the bench measures from there.
