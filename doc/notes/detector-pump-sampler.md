# Detector, pump and sampler: first-cut failures

- The sampler's firing chain had an odd number of inverters, so the latch fired on div_lag's falling edge and late was always 1. A four-stage chain fixed it.
- Only div_lag passed an inverter and div_lead sat lower in its stack, which put the flip point at +48 ps. e1 now takes its reference level from an inverter on ref_t matched to the other path, and each pulse opens at the top of its stack, which brought the error to about 5 ps.
- The pump's standing sink of three units was copied from I_ctl, so I_ctl became 1.6 times the DAC current. It is now returned by three more units through a PMOS mirror, and the pump moves no DC current.
- With the dummy side at vdd, each leg's tail moved 53 mV when it switched, a net -0.70 fC a cycle at balance. The dummy now returns into a PMOS diode at the control node's current density, giving -0.02 fC.
- The splitter left both switches off for a moment and the tail collapsed. Skewed splitters keep one switch conducting.
- The NAND hold latch loaded the latch unequally by state, so decisions repeated for width differences up to 7.5 ps. Inverters now isolate it and a NOR latch follows, with a longer precharge.
- The window flops' setup time made in_window miss edges 125 ps inside the window at the slow corner. Their clocks now pass two long inverters.
