# Model bench: CPU time

## 1. Result

The model bench now runs fewer ring points at the ramp's end temperatures, reads the ring over half a period, takes 40 points a period in the ISF runs and shortens the sampler's threshold search. Run side by side with the bench on 23d21f2, it took 3.09 against 3.82 CPU-minutes at typ_1p20V_27C (19% less) and 2.50 against 3.06 at slow_1p14V_125C (18% less). Every figure with a limit moved by 1.2% of its margin or less, and the others by 2.8% or less. The aim of a third less is not met. The ring's 4 ns start is about two thirds of every ring run, and no shorter start tried here reads the ring closely enough for the bench's figures.

## 2. Runs

Every run is `signoff sim signoff/nevlock.toml model --corner C` on the schematics, and every figure below is the phase-domain model's, with block figures from those schematics. Each pair of runs was made side by side, each pinned to its own core with one worker, while other jobs shared the machine. CPU time of the same deck at the same code varied by up to 20% from one pair to the next (ring.sp at 23d21f2 took 2.28 to 2.77 CPU-minutes at typ in three runs), so ngspice's accepted time points are given as well.

The CPU time of each deck is given in the table below.

| Deck          | typ, 23d21f2 | typ, now | slow, 23d21f2 | slow, now | typ time points, 23d21f2 | typ time points, now |
|---------------|--------------|----------|---------------|-----------|--------------------------|----------------------|
| ring.sp       | 2.28         | 1.66     | 1.63          | 1.24      | 15,904 in 75 runs        | 11,511 in 63 runs    |
| isf.sp        | 0.72         | 0.68     | 0.70          | 0.61      | 5,656                    | 4,897                |
| detector.sp   | 0.44         | 0.36     | 0.40          | 0.35      | 4,197                    | 3,454                |
| dac.sp        | 0.12         | 0.12     | 0.07          | 0.07      |                          |                      |
| ring_noise.sp | 0.10         | 0.11     | 0.10          | 0.08      |                          |                      |
| ctl_noise.sp  | 0.06         | 0.06     | 0.05          | 0.05      |                          |                      |
| whole bench   | 3.82         | 3.09     | 3.06          | 2.50      | 26,393                   | 20,498               |

The printed figures are compared in the table below, with the limit of each figure that has one.

| Figure                              | Limit   | typ, 23d21f2 | typ, now | slow, 23d21f2 | slow, now |
|-------------------------------------|---------|--------------|----------|---------------|-----------|
| jitter_ps                           | 15, typ | 79.548       | 78.754   | 100.94        | 100.98    |
| bandwidth_mhz                       | 1 to 3  | 2.1008       | 2.1033   | 1.8171        | 1.8165    |
| bandwidth_total_mhz                 |         | 2.1390       | 2.1420   | 1.8526        | 1.8520    |
| bandwidth_total_half_sigma_mhz      | 3       | 2.1770       | 2.1804   | 1.8879        | 1.8873    |
| peaking_db                          | 2       | 0.293        | 0.295    | 0.276         | 0.276     |
| ramp_headroom_lsb                   | 16      | 41.06        | 41.32    | 28.29         | 28.44     |
| lock_time_us                        | 20      | 14.45        | 14.45    | 14.55         | 14.53     |
| detector_gain_ua_per_rad            |         | 4.3901       | 4.3901   | 3.5367        | 3.5367    |
| ideal_gain_ua_per_rad               |         | 4.3844       | 4.3844   | 3.6054        | 3.6054    |
| replica_dlnf_dvbn_per_v             |         | 3.7701       | 3.7608   | 2.4544        | 2.4204    |
| replica_dlnf_doffset_per_v          |         | -2.4063      | -2.4265  | -1.9255       | -1.9218   |
| jitter_ring_ps                      |         | 4.531        | 4.406    | 6.284         | 6.196     |
| jitter_bias_ps                      |         | 74.663       | 73.906   | 95.81         | 95.89     |
| jitter_dac_ps                       |         | 10.625       | 10.518   | 11.634        | 11.640    |
| jitter_pump_ps                      |         | 10.883       | 10.770   | 12.868        | 12.877    |
| jitter_reference_load_ps            |         | 17.051       | 16.872   | 20.837        | 20.854    |
| jitter_replica_ps                   |         | 14.262       | 14.216   | 15.018        | 14.824    |
| jitter_sigma_delta_ps               |         | 0.970        | 0.969    | 0.835         | 0.834     |
| jitter_bang_bang_ps                 |         | 2.540        | 2.528    | 2.798         | 2.798     |

The slow corner's figures at 23d21f2 are those of the last CI run. The jitter moved by 0.8 ps at typ, 1.2% of its distance to the 15 ps limit, which it misses. The headroom moved by 1.0% of its margin at typ and 1.2% at slow, the bandwidths by 0.4% or less and the lock time by 0.4% or less. The ring frequencies moved by 585 ppm rms at typ (-1192 to +1203 ppm) and 714 ppm rms at slow, against an LSB of 0.12 to 0.14%. The jitter moved with the ring's slope between codes 64 and 128 at band 4, which the control sources are read through, and which fell by 0.95% at typ because band 4's code 64 read 0.1% higher over half a period.

## 3. Changes kept

**End-temperature bands.** Band search keeps the band whose centre lies nearest the counted target, and the centres rise with band. A ramp table at -40 or 125 °C therefore runs only the bands from the highest one centred at or below 400 MHz less one count (1/64) to the lowest one centred at or above 600 MHz plus one count, taken from the corner's own table. Where an end table's own centres fail to bracket that range, the band beyond its end is run at both ends and the check is repeated. A table whose centres do not rise with band gets every band. The tables held bands 2 to 6 at both ends at typ (12 of 75 ring runs dropped) and bands 3 to 7 at -40 °C at slow (6 of 59). A run of the committed bench at fast_1p26V_m40C held bands 0 to 5 at 125 °C. At typ the figures were the same to the last printed digit, and the ring frequencies moved by 6 ppm at most, since points shared their sessions differently. The corner's own table keeps every band and code. Bands 0 and 1 never hold a target there, but the lock time's plant runs band search over all 40 points.

**Sampler threshold search.** The search's first midpoint, 0 ps, is the phase sweep's own 0 ps run and is no longer run again. The search's six runs of its own read only the sampler's decision, which the deck reads 13 ns plus the window after the start, and stop 1 ns after it in place of at 23 ns. In a hand run at -4 ps the decision read -6.586 mV in both, and the shorter run took 1.38 against 1.77 CPU-s.

**Half a period of the ring.** A ring reading spans half a period of p2-p7 from its first crossing after 4 ns, and each run stops half a guessed period sooner. The two halves of a period match in a ring without mismatch, and the reading would need whole periods again in a run with mismatch samples. With the kick start, successive half periods after 4 ns differ by 0.03 to 0.06% at bands 4 and 7, less than the start-up tail's own drift (section 5).

**ISF at 40 points a period.** The ring's own jitter moved from 4.441 to 4.406 ps (0.8%) against 50 points, and the ISF runs took 13% fewer time points.

## 4. Changes measured and not kept

| Change | Measured | Reason |
|---|---|---|
| Ring at 40 points a period, whole period | ring time points 14% fewer; ramp_headroom_lsb 41.06 to 42.67, replica_dlnf_dvbn_per_v +2.7% at typ | headroom moved by 6% of its margin, the readings by -635 to -2,235 ppm |
| Ring started from a running ring's phases (`.ic` of p0 to p9 from band 4, code 128, scaled to the code's control voltage) | within 0.1% of the settled period after one period at band 0, but half periods alternating by 1 to 2% at bands 4 and 7 and losing only about a third of that in 7 ns | a start that does not match the band leaves an offset that must settle as long as the kick's tail |
| ISF kicks 1.05 or 1.55 periods apart, or 16 kicks | ring jitter 4.341, 4.318 and 4.405 ps against 4.531 ps | a kick late in the cycle is read before its shift has settled |
| Direct Newton with nodesets of the ring's phases, the nodesets alone, or `srcsteps=2` for the ring's operating points | a session of 16 points of three time steps took 7.8, 5.7 and 33.9 CPU-s against 5.5 CPU-s | source stepping stays, at about 0.27 CPU-s an operating point |
| One parse for the detector's runs | about 0.6 CPU-s of a 2 CPU-s run | not done, worth about 3% of the bench |

## 5. The ring's start-up tail

Hand runs of ring.sp at band 0, 4 and 7, code 128, typ_1p20V_27C, held each point for 30 ns. The period read after 4 ns was 0.23, 0.30 and 0.41% longer than the settled one after 25 ns, and it changed by 0.05 to 0.2% from one period to the next at 4 to 8 ns. A change in where a reading falls in that tail therefore moves the ring frequencies by a few hundred ppm, which is about 1% in the ring's slope and 1 LSB in the headroom. A settled reading would take about 25 ns a point, six times the present start, and a shorter start falls further into the tail, where the period changes faster.
