# DAC: code steps at the unary carries

The carry bench (`make idac-carries`, benches/idac_carry.sp) steps the code up and back across every unary carry, 31 to 32 through 223 to 224, with 60 ns holds. It measures the current in a copy of the ring's reference load with the ring's 2.2 pF and cell gates on the control node. The overshoot is the largest excursion past the final value in the step's direction, and the settling time is the last time the current lies more than 1/4 LSB from its final value, where the LSB is the mean step between codes 31 and 224. The DAC misses both figures at every corner, so the open item of the DAC notes stands.

| corner | worst overshoot (LSB) | worst step | longest settling (ns) | CPU (min) |
|---|---|---|---|---|
| typ_1p20V_27C | 6.80 | 32 to 31 | 51.5 | 0.73 |
| slow_1p14V_125C | 8.63 | 32 to 31 | 54.1 | 0.53 |
| fast_1p26V_m40C | 6.52 | 32 to 31 | 49.4 | 0.62 |

The table below gives each step at the typical corner. A step that reads well above 1 LSB has not settled within its 60 ns hold, so its settling time is a lower bound.

| step | size (LSB) | overshoot (LSB) | settling (ns) |
|---|---|---|---|
| 31 to 32 | 1.02 | 1.33 | 44.2 |
| 32 to 31 | -1.07 | 6.80 | 51.5 |
| 63 to 64 | 1.62 | 1.06 | 41.0 |
| 64 to 63 | -1.37 | 4.24 | 47.9 |
| 95 to 96 | 1.63 | 0.87 | 43.6 |
| 96 to 95 | -1.53 | 1.77 | 44.2 |
| 127 to 128 | 1.80 | 0.81 | 42.2 |
| 128 to 127 | -1.78 | 0.09 | 36.0 |
| 159 to 160 | 2.10 | 0.75 | 44.0 |
| 160 to 159 | -2.17 | 0.05 | 16.7 |
| 191 to 192 | 2.55 | 0.79 | 48.9 |
| 192 to 191 | -2.61 | 2.06 | 36.9 |
| 223 to 224 | 3.24 | 0.88 | 49.5 |
| 224 to 223 | -3.48 | 4.81 | 41.0 |

## Cause

At a carry every binary slice changes route. The slices' drains carry about 1 pF of junction, and out and dump sit about 95 mV apart at code 31 (0.227 and 0.322 V), because the two diodes carry very different currents. Stepping 32 to 31 moves that charge into out, whose mirror gate of about 13 pF recovers with a time constant near 17 ns, and the control current overshoots by 6.8 LSB. The unary cell that joins or leaves the divider also swings its cascode drain by about 0.4 V, which pulls div and, through the parts' gates, vgd by 6 to 20 mV. vgd then recovers through its 10 kOhm diode over 100 ns or more and drags the cells' cascode sources with it, which gives the slow tail.

## What was tried

Each change below was run on a copy of the DAC in the carry bench at the typical corner, stepping at the carries of 32 and 224 only. None reached 1/4 LSB within 20 ns, so ip/idac.sp keeps the first cut's steering.

| change | worst overshoot (LSB) | longest settling (ns) |
|---|---|---|
| none | 6.79 | 51.5 |
| vgd held by an ideal source (diagnostic only) | 7.76 | 52.3 |
| eight times the vgd bias current | 6.82 | 52.7 |
| parts' wells on vdd | 6.16 | 51.4 |
| route switches 1 um wide | 7.14 | 51.8 |
| dump held at out's voltage by an amplifier | 2.04 | 52.3 |
| the same with 1 um switches | 2.33 | 52.9 |

A stiffer vgd alone changes nothing, because div then has to recover through the parts' own transconductance against their 20 pF of gate. Holding dump at out's voltage removes most of the slices' charge, which brings the down steps at 32 to 31 and 224 to 223 under 0.35 LSB, but the amplifier's loop is slow when the dump current is small, and the up step at 223 to 224 grows to 2 LSB. A fix needs both the equal voltage on out and dump, held by a loop that is stable from 0 to 8 cells, and a unary cell whose cascode drain does not swing when it changes route (for example a cascode per route below the switches, kept short so that little channel charge moves). The alternative in the architecture, holding the integer code with hysteresis over a sub-LSB path that spans two LSB, is a change to the logic.

## Start-up

The same vgd node slows the DAC's start. After reset release at the typical corner and -40 C the bias is settled within 100 ns, but the code 128 current reads 82 uA at 1 us and 91 uA at 2 us against 101 uA at its operating point, and the slow corner at -40 C and the fast corner at 125 C behave alike. The start-up budget allows 1 us for bias and ring.
