# Loop bench: the 600 MHz power run's window ran past the run's end

When the divider's reset moved from 20 to 40 ns, the N = 12 power run at typ_1p20V_27C stopped the whole loop bench with "window [4.2e-08, 6.0e-08] s leaves the run [0, 6.0e-08] s". The run's last written time point lies a rounding step below the requested stop time, so a window ending exactly at the stop time fell outside it; with the earlier release the run stopped at 40 ns, where the last point had fallen on the stop time. Fix: the power window ends at the earlier of the stop time and the run's last point, as the transistor run's power window already did. The measurement still fails on a window that really leaves the run.
