# Model bench: run time

The first model bench ran every ring point with bias and idac in the deck, at five codes of every band at 27, -40 and 125 °C, and took 16.2 CPU-minutes at the typical corner against its 10-minute share. The ring runs were 12 of those minutes. A bias and idac deck costs about 16 s a point, the same ring held by a bench sink at the DAC's current about 8 s, and both give the same frequency within 10 ppm at band 4, code 128.

The bench now takes the DAC's current at each code from an operating point of bias, idac, pump and the ring's control node (dac.sp), and holds that current with a bench sink in the ring's transient (ring.sp). Each ring run measures four periods after 4 ns at 60 points a period. A 3 ns start read 0.3% low, which is two LSB. At -40 and 125 °C only codes 0 and 255 of each band are run, and the codes between are filled along a line in ln I_ctl through them, with I_ctl measured at every code. The rails, where the temperature ramp reads its headroom, are measured.

With these changes the bench took 15.5, 11.6 and 14.1 CPU-minutes at the typical, slow and fast corners, measured on a loaded machine (eight to nine runnable processes on eight cores), after the ring's bank gained its hold devices. That is still above the 10-minute share. The slow and fast corners run only one temperature end each, since their own temperature is the other. The next cuts would be three periods in place of four, or one ngspice session per band that alters the control current between codes.
