# Bring-up: operating point lost in the diode fit

With the square-law diode written as a soft threshold, `ln(1 + exp(x))`, the operating point solver tried a control voltage tens of megavolts below ground, the exponential overflowed, and the transient started from ictl = -7.6e7 V with the ring far above its range. The exponent is now clamped at 40 and the function continues linearly beyond it, so every trial point has a finite value and slope. The operating point then lands at ictl = 0.630 V for 92 µA, against 0.629 V for the kit device.
