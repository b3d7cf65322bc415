# Model bench: run time

The first model bench ran every ring point with bias and idac in the deck, at five codes of every band at 27, -40 and 125 °C, and took 16.2 CPU-minutes at the typical corner against its 10-minute share. The ring runs were 12 of those minutes. A bias and idac deck costs about 16 s a point, the same ring held by a bench sink at the DAC's current about 8 s, and both give the same frequency within 10 ppm at band 4, code 128.

The bench now takes the DAC's current at each code from an operating point of bias, idac, pump and the ring's control node (dac.sp), and holds that current with a bench sink in the ring's transient (ring.sp). Each ring run measures four periods after 4 ns at 60 points a period. A 3 ns start read 0.3% low, which is two LSB. At -40 and 125 °C only codes 0 and 255 of each band are run, and the codes between are filled along a line in ln I_ctl through them, with I_ctl measured at every code. The rails, where the temperature ramp reads its headroom, are measured.

With these changes the bench took 15.5, 11.6 and 14.1 CPU-minutes at the typical, slow and fast corners, measured on a loaded machine (eight to nine runnable processes on eight cores), after the ring's bank gained its hold devices. That is still above the 10-minute share. The slow and fast corners run only one temperature end each, since their own temperature is the other. The next cuts would be three periods in place of four, or one ngspice session per band that alters the control current between codes.

## Per-deck time and the shorter ring runs

The bench now prints each deck's CPU time as a comment line beside `cpu_min`. At the typical corner, run alone with one worker on a loaded machine, it took 14.45 CPU-minutes: ring.sp 10.77, isf.sp 1.27, dac.sp 1.08, detector.sp 0.72, ring_noise.sp 0.37, ctl_noise.sp 0.10 and pump.sp 0.02. A ring run costs about 2 s to read the netlist and solve its operating point, and about 10 ms a time step after that.

Each ring run now measures three periods at 50 points a guessed period, in place of four at 60. The same corner then took 13.06 CPU-minutes, with ring.sp at 9.38. The 72 ring frequencies moved by -0.30 to +0.05%, with a median of -0.08%, against an LSB of 0.12 to 0.14%. The period read from one cycle to the next of a single run already scatters by about 0.2% at these time steps, and the frequency still drifts by about 0.3% between 8 and 30 ns, so a ring figure carries about one LSB of error with either setting.

Two other cuts were tried and dropped. One DC sweep through the five DAC codes, with the code bits made from the sweep by behavioural sources, failed to converge at the step from code 128 to 192 and took 76 s. KLU in isf.sp made each ISF run slower (43 s against 36 s).
