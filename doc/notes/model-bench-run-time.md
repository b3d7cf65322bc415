# Model bench: run time

The first model bench ran every ring point with bias and idac in the deck, at five codes of every band at 27, -40 and 125 °C, and took 16.2 CPU-minutes at the typical corner against its 10-minute share. The ring runs were 12 of those minutes. A bias and idac deck costs about 16 s a point, the same ring held by a bench sink at the DAC's current about 8 s, and both give the same frequency within 10 ppm at band 4, code 128.

The bench now takes the DAC's current at each code from an operating point of bias, idac, pump and the ring's control node (dac.sp), and holds that current with a bench sink in the ring's transient (ring.sp). Each ring run measures four periods after 4 ns at 60 points a period. A 3 ns start read 0.3% low, which is two LSB. At -40 and 125 °C only codes 0 and 255 of each band are run, and the codes between are filled along a line in ln I_ctl through them, with I_ctl measured at every code. The rails, where the temperature ramp reads its headroom, are measured.

With these changes the bench took 15.5, 11.6 and 14.1 CPU-minutes at the typical, slow and fast corners, measured on a loaded machine (eight to nine runnable processes on eight cores), after the ring's bank gained its hold devices. That is still above the 10-minute share. The slow and fast corners run only one temperature end each, since their own temperature is the other. The next cuts would be three periods in place of four, or one ngspice session per band that alters the control current between codes.

## Per-deck time and the shorter ring runs

The bench now prints each deck's CPU time as a comment line beside `cpu_min`. At the typical corner, run alone with one worker on a loaded machine, it took 14.45 CPU-minutes: ring.sp 10.77, isf.sp 1.27, dac.sp 1.08, detector.sp 0.72, ring_noise.sp 0.37, ctl_noise.sp 0.10 and pump.sp 0.02. A ring run costs about 2 s to read the netlist and solve its operating point, and about 10 ms a time step after that.

Each ring run now measures three periods at 50 points a guessed period, in place of four at 60. The same corner then took 13.06 CPU-minutes, with ring.sp at 9.38. The 72 ring frequencies moved by -0.30 to +0.05%, with a median of -0.08%, against an LSB of 0.12 to 0.14%. The period read from one cycle to the next of a single run already scatters by about 0.2% at these time steps, and the frequency still drifts by about 0.3% between 8 and 30 ns, so a ring figure carries about one LSB of error with either setting.

Two other cuts were tried and dropped. One DC sweep through the five DAC codes, with the code bits made from the sweep by behavioural sources, failed to converge at the step from code 128 to 192 and took 76 s. KLU in isf.sp made each ISF run slower (43 s against 36 s).

## One session for each worker

At the typical corner the bench still took 15.94 CPU-minutes on a loaded machine, with ring.sp at 12.35. Each ring point cost about 2 s to parse the netlist, 1.35 s for an operating point of 400 Newton iterations (100 of direct Newton that never converge, then gmin stepping), and about 16 ms for each time step of 4.5 iterations. A point's transient spent 4 ns in start-up and up to 5.85 guessed periods in its window.

ring.sp, dac.sp and ring_noise.sp now take a list of points in point.inc and run it in one ngspice session, altering the sources and solving each point afresh, with its plot dropped before the next. Each worker gets one session, so the netlist is read once a worker. Every ring point still gets its own operating point and its 4 ns start, so each reading is taken at the same time after the kick as before. A reading is now one whole period of the differential phase p2-p7, from its first crossing after 4 ns to its third, in place of three periods of the buffered main tap. The phases' slow slopes scatter by 0.01% from one period to the next at 50 points a period, against 0.065% for the main tap. The middle code runs first from the rough guess, and the other codes take their step (1/50 of a period) and window from its frequency along ln f against ln I_ctl. The ring's operating points go straight to source stepping, which takes 200 iterations where gmin stepping took 300, and reaches the same point. The detector keeps gmin stepping, since source stepping put its flip-flops in another state (6.23 against 6.40 nA of pump current at zero offset). The ISF runs take 50 points a period in place of 80.

| Corner          | Run    | CPU-min | ring.sp | isf.sp | jitter_ps | bandwidth_mhz | peaking_db | ramp_headroom_lsb | lock_time_us |
|-----------------|--------|---------|---------|--------|-----------|---------------|------------|-------------------|--------------|
| typ_1p20V_27C   | before | 15.94   | 12.35   | 1.77   | 65.014    | 1.8189        | 0.063      | 39.97             | 13.550       |
| typ_1p20V_27C   | after  | 3.85    | 2.18    | 0.69   | 63.218    | 1.8359        | 0.064      | 42.48             | 13.610       |
| slow_1p14V_125C | before | 12.14   | 8.65    | 1.75   | 78.280    | 1.5396        | 0.061      | 30.15             | 13.830       |
| slow_1p14V_125C | after  | 5.78    | 3.06    | 1.38   | 73.651    | 1.5262        | 0.065      | 30.28             | 13.850       |

Each row is one `signoff sim` run of the model bench on the schematics. The machine carried six to eight runnable processes throughout, and CPU times of the same deck varied by up to a factor of two from run to run (detector.sp, which did not change, took 0.43 to 0.80 CPU-minutes at typ). Run side by side at typ with one worker each, so that both saw the same load, the old bench took 14.25 CPU-minutes (ring.sp 10.48, isf.sp 1.91) and the new one 7.26 (ring.sp 4.43, isf.sp 1.49), with the same figures as in the table. The fast corner's run took 7.50 CPU-minutes (ring.sp 4.23, isf.sp 1.68). The detector's gains, the sampler's offset, the pump currents and the DAC currents did not change.

The ring frequencies moved by 0.067% rms at 27 °C (at most 0.15%) and by 0.13% rms at 125 °C at the slow corner. The old readings at slow and 125 °C held an outlier. Band 4 at code 64 read 0.6% low and sat 0.36% off a quadratic in ln I_ctl through its band's five codes, where the new readings of every band lie within 0.06% (0.024% rms, against 0.077% before). That outlier set the ring's slope between codes 64 and 128, which the jitter estimate uses, 6% high, and it accounts for the slow corner's jitter moving by -5.9%. At typ both sets lie within 0.06% of their fits, and the figures moved by the reading scatter alone, which reaches 2.5 LSB in ramp_headroom_lsb and 2.8% in jitter_ps through the same slope. The ISF's peak near the zero crossing is sampled at other phases than before, which moved the ring's own jitter from 4.75 to 4.78 ps at typ and from 5.94 to 6.71 ps at slow.

The start-up tail still sets the readings. At band 4, code 128 and typ, the period after 4 ns reads 497.3 MHz against 498.9 MHz after 40 ns. The ring's start lifts the control node by 1.7 mV, and it returns over about 5 ns through the 2.2 pF reference capacitor.

Three other cuts were tried and dropped. Stepping the band bits from 7 down to 0 in one transient for each code took 58 s for one code's eight bands, since one step limit must serve band 7, each band needs two periods to settle after its step, and only the first band is read as early in the tail as the others were. Holding the control node at the DAC's voltage, so that one transient could step through the codes, left the replica bias settling over five periods after each step. A step of 70 ps in place of 38.6 ps read band 4 0.31% low, and a tighter truncation tolerance (trtol=1) took 2.7 times the points.
