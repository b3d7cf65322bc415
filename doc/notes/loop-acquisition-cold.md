# Loop: acquisition hunt at −40 °C and N = 12

A per-reference-cycle plant had suggested that at tt, 1.20 V and −40 °C with N = 12 (600 MHz, band 7) the integral path's hunt at the acquisition gain leaves the detector's window often enough that in_window never holds for the 64 reference cycles in a row that the sequencer needs to declare lock. The plant's hunt comes from the decision path's latency, about 2.5 reference cycles from a reference edge to the DAC's code, and from the DAC's own step. The settling deck does not show this failure. From the lock code and from 6 LSB either side of it, in_window stayed high at every logic clock, and the hunt settled into a fixed cycle whose phase error stays under a quarter of the window.

## Runs

Every run is the settling deck at the acquisition gain (1/2 LSB a decision) with the acquisition leg on. The ring and divider are behavioural and fitted at the run's temperature. The bias, DAC, detector, pump, sampler and reference flop are schematics on transistors, and the integral path's logic runs through d_cosim. The fit, band choice and divider timing runs simulate the extracted ring (capacitance only) with the other blocks as schematics. The header is benches/lib/header.py's for typ_1p20V_27C with `.temp -40`. It lacks the sign-off header's seed, method and bond-pad lines. Nothing in these decks draws a random number or uses a bond pad, and trap is both ngspice's default and the loop decks' own method. The deck stops every 50 reference cycles to write its waveform so far, which shortens the time step just after each stop. in_window is read at each rise of clk_logic, and the code 5 ns after it. Each deck is deterministic, and the second invocation found the same band, fit and lock code as the first. The runs were made with the commands below, on commit a131832, whose circuits and logic are those of dc11830.

| run | command | CPU-min |
|---|---|---|
| from the lock code | `make acquire-long CORNER=typ_1p20V_27C TEMP=-40 NDIV=12 CYCLES=320` | 61.28 (56.02 in the acquisition deck) |
| from ±6 LSB | `make acquire-long CORNER=typ_1p20V_27C TEMP=-40 NDIV=12 CYCLES=120 OFFSETS=6,-6 WORKERS=1` | 49.14 (20.39 and 23.06 in the two acquisition decks) |

A 20-cycle trial of the first command cost a further 9.90 CPU-minutes. Other jobs shared the machine, so the CPU figures are not those of an idle machine.

The search chose band 7 from its mid-code frequencies of 458.8 (band 4), 561.4 (band 6) and 618.4 MHz (band 7). The ring's power-law fit gave 608.89 MHz at 777.68 µA with a slope of 0.816. The transistor divider ran at 598.4 MHz with div_lead 338.0 ps ahead of div_main and div_lag 334.9 ps behind it, so the window is about ±335 ps. The preset search stepped from code 107.250 (600.3118 MHz) to 106.875 (599.9905 MHz), and 106.875 is the lock code.

## Results

The table below gives each run's figures over its logic clock reads. The hunt's mean, low and high are taken over the last half of the reads.

| start code | reads | in_window high | longest run | runs of 64 or more | code mean, low, high (LSB) | phase error over the last half (ps) | largest phase error (ps) |
|---|---|---|---|---|---|---|---|
| 106.875 (lock) | 320 | 320 | 320 | 1 | 106.875, 104.875, 108.875 | −74 to +58 | −74 |
| 112.875 (+6 LSB) | 120 | 120 | 120 | 1 | 106.775, 104.875, 108.875 | −74 to +56 | −229 |
| 100.875 (−6 LSB) | 120 | 120 | 120 | 1 | 106.975, 104.875, 108.875 | −73 to +58 | +226 |

From the lock code, the code repeated exactly every 16 reference cycles from the start. It stepped by 1/2 LSB every cycle between 104.875 and 108.875, which is ±2 LSB about the lock code, and moved the phase error by 24 ps a cycle at most. The code turned two reads after the phase error changed sign. From ±6 LSB the code ran at its full step to the far side of the lock code, and the phase error reached 226 to 229 ps during the approach before the hunt fell into the same 16-cycle cycle within 20 reference cycles. The last-half means differ from the lock code by up to 0.1 LSB only because 60 reads are not a whole number of hunt periods. The first read of each run already had in_window high, and in_window did not fall in any run. Every clk_logic rise lay at least 9.16 ns from an in_window edge, so no read depended on where the edge fell.

## Cause

The failure was not reproduced in the settling deck, so the deck gives no cause for it. At this point the hunt's phase error of −74 to +58 ps uses less than a quarter of the ±335 ps window, and the approach from 6 LSB used about 70% of it. The deck carries the decision path's latency (sampler, synchronizer and accumulator) and the DAC's transistor output stage, which are the two terms the plant's prediction rests on. The plant's hunt amplitude should be checked against these figures before the loop is changed on its strength.

The deck leaves some things out. The ring and divider are fitted models. The devices are silent, so the random phase error that would widen the hunt is missing. The reference starts with no phase error against the first feedback edge, and the sequencer's own preset, read from counts, was not run. Only 600 MHz at tt, 1.20 V and −40 °C was run. Neither the whole transistor top in acquisition nor any other corner was.
