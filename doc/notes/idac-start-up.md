# DAC: control current start-up after reset

The sequencer starts band search 1 us after rst_n rises and counts the ring with the DAC at mid-code. The control current at code 128 came up far too slowly for that. At typ_1p20V_27C it read 76.97 uA 1 us after release and 77.21 uA 2 us after, against 95.29 uA at DC, and it reached its DC value only about 5 us after release.

## Cause

The divider gate bias vgd was fed from ibias through a 5 uA nmos mirror. In reset ibias is off, so vgd floated up to 1.08 V while div sat near 0.28 V. The 256 divider parts hold about 30 pF of gate between vgd and div. When the base current came up, vgd fell by about 0.8 V and dragged div below ground through that capacitance, where the switch junctions clamped it. With vgd back at its working level, div then had to rise about 0.9 V across the same 30 pF, and only the one 13 uA cell routed to the divider could charge it. That took 2 to 5 us, and the cells' current stayed short until it was done.

Stiffening vgd alone helps little, because the slow charge sits on the div side of the part gates. Eight times the mirror current, with the replica scaled to hold vgd's level, left the current 5.3% short 1 us after release at typ_1p20V_27C, and it overshot by 0.8% a microsecond later.

## Fix

The replica chain now hangs from vdd on resistors. A 60 kOhm rppd to vss takes the place of the ibias mirror and sets the same 4.5 uA, so vgd and the DC operating point of every cell stay where they were. vgd no longer depends on ibias, so it sits at its working level in reset, div waits near its own level, and the part gates need almost no charge on release.

## Results

Schematic, hand deck of bias and idac with a copy of the ring's reference load and the pump, rst_n released at 1 us, code 128. Currents in uA.

| corner | temp | DC before | DC after | 1 us before | 1 us after | 2 us before | 2 us after | 5 us before | 5 us after |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 27 C | 95.29 | 95.34 | 76.97 | 88.39 | 77.21 | 95.42 | 95.77 | 95.35 |
| typ_1p20V_27C | 125 C | 87.16 | 87.51 | 66.21 | 79.22 | 69.16 | 87.38 | 70.80 | 87.51 |
| slow_1p14V_125C | 125 C | 81.61 | 81.40 | 61.49 | 68.39 | 65.58 | 80.88 | 66.47 | 81.40 |

The current is within 0.7% of DC 2 us after release at every corner above, but 7 to 16% short 1 us after release. What remains is the base current and the cell reference. ibias settles about 1.5 us after release at slow_1p14V_125C, and pref, which drives about 20 pF of cell source gates from a 13 uA diode, follows it. Neither is in the divider gate bias, so band search that starts 1 us after release still counts with a control current that is short.

The other DAC figures, schematic, are below. They are at typ_1p20V_27C except the drift at the fast point. The control current at code 128 moves by under 0.4% at DC at every corner above.

| run | before | after |
|---|---|---|
| `make idac-step`, largest step (LSB) | 0.0368, monotonic | 0.0327, monotonic |
| `make idac-carries`, worst overshoot (LSB) | 6.80 | 6.81 |
| `make idac-carries`, longest settling (ns) | 51.5 | 51.5 |
| `make drift POINT=typ`, spread (%) | 2.53 | 2.25 |
| `make drift POINT=fast`, spread (%) | 4.40 | 3.97 |
| bias and idac power (mW) | 0.344 | 0.344 |

## Band search after release

The sequencer now holds band search until 100 reference cycles, 2 us, after release, in place of 50. The extra microsecond adds about as much to the lock time. `make idac-start` runs benches/idac_start.sp, which is the hand deck above made plain, at a corner. Schematic, code 128, currents in uA.

| corner | settled | 1 us after release | 2 us after release | short at 2 us |
|---|---|---|---|---|
| typ_1p20V_27C | 95.34 | 91.70 | 95.26 | 0.08% |
| slow_1p14V_125C | 81.39 | 70.56 | 80.73 | 0.82% |
| fast_1p26V_m40C | 109.95 | 108.18 | 110.11 | -0.15% |

These are after the DAC's carry repair, which holds dump at the output's level and gives the cascodes their own gate bias (see the note on the carry step). Before it the slow corner read 0.64% short at 2 us.
