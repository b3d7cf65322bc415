# Flop and reference buffer: first-cut failures

- The first dffr buffered its clock through two inverters and had 190 ps clock-to-q with q and qb 40 ps apart. Driving the pass gates from the clock directly and adding slave pull-ups brought it to about 107 ps with 8 ps skew.
- With the divider's last flop on cnt, lead had 0.3 of a period of setup and missed its edge at the slow corner at 750 MHz. That flop is now launched on lag, which gives lead 0.6 of a period.
- The receiver's pull-down went straight to vss, so the Schmitt had no hysteresis on that side. It is now a two-device stack.
