# Sampler: latch offset far above its budget

The first detector bench run with mismatch (two samples at typ_1p20V_27C) balanced at -65.5 and +7.2 ps. In the first sample the pulse widths balanced within 6 ps of the main edge and the capacitor difference at the firing edge crossed zero there, yet the latch still called every run early up to a difference of +57 mV, so its own offset was near 60 mV. The budget allows 16.5 mV at 3σ. The latch's cross-coupled pairs were 1/0.13 µm devices, whose threshold mismatch is several times that of the 1 µm² input pair, and the integrator moved only 0.5 mV per ps of width difference, with the inputs near vdd where the input pair has little gain.

The tail now carries 90 µA (1 mV per ps of time error), the input pair is 4/0.5 µm and the cross-coupled pairs are 3/0.26 µm. A 2/0.4 µm first try left late undecided when read 1.1 ns after div_lag for an input of 1 to 2 mV. At the slow corner the decision takes about 1.1 ns to reach late even for a clear input, so the bench now reads it 1.7 ns after div_lag, and takes a read that is still undecided then as the balance itself, since such an input lies within one search step of it.

With the change, the detector bench (ten samples a corner, schematic) gives the balances below, in ps, positive when the reference lags main.

| corner | mean | σ | mean - 3σ | mean + 3σ |
|---|---|---|---|---|
| typ_1p20V_27C   | -12.5 | 10.5 | -44.0 | +19.0 |
| slow_1p14V_125C |  -7.0 | 16.6 | -56.8 | +42.8 |
| fast_1p26V_m40C | -16.5 |  8.5 | -42.0 |  +8.9 |
