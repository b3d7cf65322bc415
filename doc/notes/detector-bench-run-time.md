# Detector bench: run time of the trim search

A first deck with the whole divider took about 110 CPU-s for each 27 ns run at the typical corner, of which the operating point took 25 s, so a search of ten runs would have taken about 20 CPU-minutes a sample. The bench now drives the retimers (divider_retime, the divider's own cell) from a copy of the last flop loaded before the first lag edge, so that the window opens on the ring's second lead edge and a run ends after 6 ns. The counter's four flop clocks are kept on cnt as a fixed load. Each run then costs about 14 CPU-s, and the search of eight runs 1.5 to 2.4 CPU-minutes a sample on this machine (30 samples over the three corners took 58 CPU-minutes). That is about twice the share of the CI budget aimed at, one CPU-minute a sample.

The sampler's capacitors are given the precharged level as the transient's initial condition, because the first window after the release is the one read. Left at the operating point, they would sit wherever their switches' leakage puts them.
