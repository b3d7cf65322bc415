# Detector bench: an earlier decision read, tried and not kept

The detector bench takes 4.6 to 5.3 CPU-minutes a corner in CI for its ten mismatch samples. It was searched again for simulated time that no figure reads, search steps finer than the bracket needs and repeated work. Nothing was found that could be cut without moving a decision, so the bench is unchanged.

## Where a sample's time goes

ngspice's accounting (`rusage all` after each tran) of mismatch sample 10001 at typ_1p20V_27C, run by hand on a copy of the sign-off's run folder from `signoff sim signoff/nevlock.toml detector --corner typ_1p20V_27C --samples 2 --seed 1`, gave the split below in CPU seconds on a shared machine (load average 6 to 7 on 8 cores).

| part                                    | each run                        | a sample of four runs |
|-----------------------------------------|---------------------------------|-----------------------|
| loading, subcircuit expansion, parsing  | 4.6 s, once                     | 4.6 s                 |
| operating point (dynamic gmin stepping) | 2.4 s, 254 Newton iterations    | 9.6 s                 |
| transient                               | 11 to 13 s, 1200 to 1285 Newton iterations | 48 s       |

The time points lie evenly at the 20 ps step limit, about 25 in every 0.5 ns, so a run's cost follows its simulated time. In that sample the reference flop's clock rises at 3.29 ns, the window runs from 3.10 to 3.88 ns, the latch fires at 4.15 ns and is read at 4.35 ns, and the decision is read at 5.58 ns, 1.7 ns after div_lag rises. The lead-up to the window is the ring's and the divider's own sequence, and both samples of each corner closed their search in four runs, the least that the reading of the log accepts.

## Decision read after the firing edge

At typ_1p20V_27C the sampler's output had settled about 0.65 ns after the latch fired from a 7 mV input, so the read was moved to 1.0 ns after the firing edge and the first run's stop from 6 to 5.7 ns. Two samples at each of two corners, `signoff sim signoff/nevlock.toml detector --corner CORNER --samples 2 --seed 1 -j 2`, schematic, gave the results below.

| corner          | sample | phase_error_ps, both decks | time points before | time points after |
|-----------------|--------|----------------------------|--------------------|-------------------|
| typ_1p20V_27C   | 10001  | 13.38                      | 1266               | 1188              |
| typ_1p20V_27C   | 10002  | -5.46                      | 1270               | 1189              |
| slow_1p14V_125C | 10001  | 8.00                       | 1286               | 1224              |
| slow_1p14V_125C | 10002  | -2.60                      | 1283               | 1223              |

Every decision and offset was the same, for 5 to 6% fewer time points. At slow_1p14V_125C, however, the decision output read 0.225 V and 0.165 V at the earlier read in the two runs nearest the flip, whose latch readings 200 ps after firing were -1.6 mV and 0.2 mV. The decided threshold there is 0.228 V, and the later read had found both below 0.1 mV. The output stage is still slewing 1 ns after the firing edge at the slow corner, so runs a little nearer the flip would end the search as undecided, and the change was not kept.

## Operating point options

The operating point of every run is the same, since the reference source is low at the start whatever its trim, but it is solved again for each run, because the sampler's hold latch is bistable. Other settings were tried on the same sample's operating point alone.

| options                    | Newton iterations | CPU s | operating point           |
|----------------------------|-------------------|-------|---------------------------|
| noopiter klu (the bench's) | 260               | 1.87  |                           |
| klu                        | 361               | 2.55  | the same                  |
| noopiter klu gminsteps=1   | 260               | 1.78  | the same                  |
| klu gminsteps=0            | 330               | 1.95  | in_window in the other state |

None needed fewer iterations, and source stepping settled the window flop's output in its other state, 1.2 V away.
