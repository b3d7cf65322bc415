# Bring-up: sampler reset during the pulse handover

The first behavioural sampler reset its capacitors while div_lag, e1 and e2 were all low, taking the product of the three complements. In lock the reference edge hands the window from e1 to e2 halfway through, and during that 50 ps ramp both pulses are half high, so the product reached a quarter and the reset bled an estimated 10 mV, or 10 ps of pulse width, from the early capacitor. The latch then called late while main was early, the accumulator walked up, and both 2 µs runs (main late and main early at the start) settled with div_main 4 to 6 ps ahead of ref_t instead of on it. The reset is now gated by div_lag and by the sum of the pulses, which stays at the full level through the handover. A transistor sampler must gate its precharge by the window (or by div_lag alone), never by each pulse, for the same reason.
