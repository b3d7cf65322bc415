# Loop: the whole transistor loop is too slow for 2 us

The first whole transistor loop deck (1,300 PSP devices with the logic's kit inverters) took 125 CPU-s for its first 10 ns. The matrix load took 101 s of that, about 16 ms per Newton iteration, or 12 us per device evaluation, with 4.3 iterations per accepted time point and a point every 7 ps. A 2 us run would have needed about 3.7 hours at one corner, against the plan's estimate of 9 CPU-minutes per simulated us. The loop bench therefore uses the specification's two-run form. The settling run replaces the ring, taps and divider (732 devices) by a behavioural model fitted to the corner's transistor ring, and the transistor run keeps every block on transistors for ten reference cycles from lock. The two runs and the 600 MHz power run go side by side, each in its own folder on one thread.
