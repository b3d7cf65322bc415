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

## At the bottom of the range

The edges above were read at 500 MHz. At the slow corner they slow down towards the bottom of the 400 to 600 MHz range. `benches/divider_check.py --corner slow_1p14V_125C --divide 10 --divide 11 --frequency 400e6` on the released cells (schematic) gives div_lead, div_main and div_lag rises of 63.0, 60.8 and 51.9 ps and a ref_t rise of 60.4 ps at N = 10 and 11, against the 60 ps asked, and at the check's default 300 MHz, below the range, 67.3 and 65.1 ps on div_lead and div_main (N = 10). The delays (272.0, 266.0 and 266.1 ps) and the window's middle (+2.1 ps at N = 10) stay as at 500 MHz. Why the buffered edges slow with the ring's frequency was not run apart; the taps' slower edges at a lower control current, passed through the retimer flops into the first buffer stage, are the likely path. No fix is made here; signoff/pending lists the case (divider_edges_400mhz).
