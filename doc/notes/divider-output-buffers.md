# Divider outputs: slow and unequal edges into the detector

The first cut drove div_lead, div_main and div_lag straight from the retimers' outputs, which were sized for a 10 fF route and one gate. Into the detector, the sampler and the top level's 12 to 15 fF routes, div_lead rose in 161 ps and div_lag in 207 ps (20 to 80%) at slow_1p14V_125C. The window's middle then sat 30 ps after div_main and the sampler balanced near -31 ps in the transistor loop.

Each retimer now drives its output through a two-stage buffer (1.5/3 µm, then 6/12 µm), and each complement drives an identical buffer into 25 fF, so that the three flops stay loaded alike. The reference flop's outputs pass through the same buffer, so that its clock-to-output delay still cancels against the retimers'. div_lead carries a copy of the sampler's input on div_lag, and div_main a dummy gate in the divider, so that the three buffers see close to the same load.

The divider check (benches/divider_check.py, N = 10 at 500 MHz, schematic with estimated wire loads, detector and sampler as loads) gives the figures below. Times are 20 to 80% edges, delays are from each tap's rising edge, and the window's middle is measured against div_main.

| corner | div_lead rise, fall (ps) | div_main rise, fall (ps) | div_lag rise, fall (ps) | ref_t rise (ps) | delays lead, main, lag (ps) | window middle (ps) |
|---|---|---|---|---|---|---|
| typ_1p20V_27C   | 44.2, 44.4 | 40.2, 45.5 | 34.5, 32.9 | 46.0 | 191.5, 189.8, 188.5 | +1.6 |
| slow_1p14V_125C | 51.8, 44.2 | 49.4, 44.4 | 54.5, 52.6 | 49.7 | 267.3, 266.0, 264.7 | +0.5 |
| fast_1p26V_m40C | 35.3, 33.5 | 34.0, 33.4 | 27.4, 22.9 | 35.4 | 141.2, 140.0, 140.1 | +0.7 |

The divider with its buffers draws 0.18 mW at the typical corner at 500 MHz.

The divider still counts correctly for N = 8 to 12 at the ring's highest frequency plus 10% at each corner: 800 MHz at slow_1p14V_125C, 1.0 GHz at typ_1p20V_27C and 1.1 GHz at fast_1p26V_m40C, with the same edges as above within a few ps. It draws 0.35 to 0.42 mW at 1.0 GHz at the typical corner. The fast run needed the direct operating-point iteration skipped (noopiter), as the bench's five dividers did not converge at -40 °C without it.

One check still misses at slow_1p14V_125C, 800 MHz, N = 11. There the bench's free-running reference rose 0.21 ns before div_half released the reference flop's clear, and ref_t rose 0.68 ns after the reference edge, beyond the check's 0.6 ns. The flop's clock arrived within its recovery time of the clear's release. In lock the reference edge sits at the window, about N/2 periods from div_half, so this race can only occur away from lock. The case is kept in the check as a listed miss.

At the crossings the check was run at N = 12 only, at the crossing's top frequency plus 10%. It passes at ss, 1.14 V, -40 °C (670 MHz), ff, 1.14 V, 125 °C (1.06 GHz), ss with bcs passives at 1.14 V, 125 °C (800 MHz) and ff with wcs passives at 1.26 V, -40 °C (1.1 GHz), with 20 to 80% edges of at most 44.8, 35.9, 46.7 and 27.4 ps. The cold runs needed a 1 TΩ shunt on every node (rshunt) as well as noopiter for the bench's operating point to converge.

## Edges read with a fixed step limit

The divider check's transient took its step limit as a fiftieth of the ring period, 40 ps at 500 MHz and 50 ps at 400 MHz, and read each 20 to 80% edge by interpolating between the points it kept. At slow_1p14V_125C and 400 MHz that gave div_lead and div_main rises of 63.0 and 60.8 ps and a ref_t rise of 60.4 ps, over the plan's 60 ps, and edges that grew as the frequency fell (67.3 ps at 300 MHz). The same deck with a 12.5 ps limit gave 43.8, 42.3 and 42.9 ps. The check now holds its step limit at 10 ps at every frequency (tested), and gives the figures below (`benches/divider_check.py --divide 10 --frequency 400e6 --frequency 500e6 --frequency 600e6`, schematic, commit 1b10d98, released cells):

| corner | rises lead, main, lag at 400 / 500 / 600 MHz (ps) | ref_t rise (ps) | delays lead, main, lag at 500 MHz (ps) | window middle at 500 MHz (ps) | power at 400 / 500 / 600 MHz (mW) |
|---|---|---|---|---|---|
| typ_1p20V_27C | 31.8, 30.6, 32.6 / 31.8, 30.6, 32.6 / 31.8, 30.5, 32.1 | 30.9 to 31.4 | 187.7, 185.8, 186.4 | +1.1 | 0.146 / 0.182 / 0.219 |
| slow_1p14V_125C | 43.4, 42.0, 44.3 / 43.4, 42.0, 44.3 / 43.3, 41.3, 44.3 | 42.2 to 42.4 | 263.7, 261.2, 261.9 | +1.5 | 0.130 / 0.162 / 0.195 |
| fast_1p26V_m40C | 24.1, 23.2, 24.8 / 24.1, 23.2, 24.1 / 24.1, 23.3, 24.3 | 24.2 | 138.6, 137.5, 138.0 | +0.8 | 0.165 / 0.206 / 0.247 |

The edges no longer depend on the frequency, and the slowest is 44.3 ps at slow_1p14V_125C. The earlier tables in this note were read with the period-scaled limit, so their edges are high by up to 10 ps and their delays by up to 6 ps.
