# Bring-up: run time of the behavioural loop

The first closed loop took about 0.4 s of CPU per simulated nanosecond, so a 2 µs run would have needed 13 minutes. Each kit PSP device costs about 15 µs per Newton iteration, and the behavioural blocks held eleven of them (the control-node diode, the pump mirror, the idac's input diode and the eight devices of two kit buffers in front of the spine). Writing the diode as four instances instead of one instance of four fingers had cost three more. The diode and the mirrors were replaced by a square-law fit of the kit's 16/0.26 µm diode at typical (within 1% from 60 to 140 µA, gm 0.86 mS at 92 µA), and the spine driver by a switched 40 Ω pull-up and pull-down. The run then costs about 0.2 s per nanosecond at a 2 ps step limit and 0.44 s at 1 ps, so the 2 µs deck takes about 15 minutes.

The transistor blocks bring the PSP cost back, so the transistor loop will need the KLU solver and the largest step limit that still resolves the detector's pulses.
