# Reference flop: lighter clock than the retimers

With the output buffers in place, the detector bench at typ_1p20V_27C without mismatch balanced 13.8 ps late. The reference flop's output and buffer were 16.6 ps faster than the main retimer's, because the reference flop's clock (rclk) drove one flop and no route, while main drives a retimer, an idle flop, a 15 fF route and the clock buffer's input. The slower clock edge lengthens a flop's delay measured from the clock's midpoint.

rclk now carries the same load as a retimer clock: an idle dffr, a kit inverter in place of the clock buffer's input and 15 fF of route. The skew fell to -0.4 ps and the balance to -2.3 ps at the same corner.
