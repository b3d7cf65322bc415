# Lock from reset with the DAC's line steps, cold and at N = 11 and 12

A per-reference-edge plant of the same RTL, with the DAC's code lines given their own delays, failed to lock at ss with wcs passives, 1.14 V and -40 C at N = 11 and 12, and at tt, 1.20 V and -40 C at N = 12. Its code0 reached 63% of its move at the control node in 11 to 17.5 ns, one sub-LSB cell in 1.4 to 6.0 ns. Its cause was given as the integral path's latency (a decision reaches the DAC's lines about 2.5 reference cycles after its edge) plus the DAC's step, growing the acquisition hunt beyond the window (T_vco/5, ±0.33 ns at 600 MHz), so that in_window never held 64 cycles in a row. The model's lock sweep had an ideal DAC and ran each corner only at its own temperature, so it could not have seen this.

## What the project's benches now do

- The model bench runs benches/model/dac_step.sp at the corner's temperature and at every other end of the range: bias and DAC into a copy of the ring's control node (reference load, the nine 2.2 pF caps, the stage and replica gates, the pump). The sub-LSB cells step together, code0 to code4 alone, and each unary line at its own carry, from which its own part is taken (benches/measure/dac_lines.py).
- The plant (model/acquisition.py) sums every line's measured response from its change on.
- The lock sweep runs at each of those temperatures, with every band measured there, holds each run 10 us after lock and counts the drops. Two own rows in signoff/nevlock.toml hold them: lock_time_temperature_ends and lock_held.

## What the runs showed

All figures are from the extracted ring with the other blocks schematic.

Each line's time to 63% of its move, rising and falling, from the model bench in the whole CI run on 8c4bdf5 (dac_step.sp, hold 80 ns):

| corner, temperature | code0 to code7 (ns) | sub-LSB cells, rise / fall (ns) | LSB (uA) |
|---|---|---|---|
| typ, 27 C | 18.0 to 18.7 | 15.6 / 17.0 | 1.239 |
| typ, -40 C | 14.5 to 15.3 | 12.0 / 14.3 | 1.307 |
| typ, 125 C | 23.9 to 25.0 | 21.5 / 22.9 | 1.111 |
| slow, 125 C | 24.1 to 25.2 | 21.9 / 23.3 | 1.118 |
| slow, -40 C | 14.4 to 15.4 | 12.9 / 14.6 | 1.307 |
| fast, -40 C | 14.3 to 15.0 | 11.1 / 13.6 | 1.309 |
| fast, 125 C | 22.7 to 25.0 | 20.1 / 22.2 | 1.066 |

One sub-LSB cell stepped alone (a diagnostic copy of the deck with hold 70 ns and a 200 ps step limit, run by hand at typ, 27 C, not committed) moves 0.155 uA and reaches 63% in 15.0 and 16.8 ns, as the eight together do: every line passes the same output mirror, whose gate sets the step. The code lines lie within 1.1 ns of each other, 2.3 ns at fast and 125 C, so a carry adds almost no glitch of its own in the plant, and the transistor carries of ``make idac-carries`` stay within 1 LSB.

Lock sweep with these steps, N = 8 to 12, three start phases, 10 us held after lock (model bench, the same CI run):

| corner | own temperature (us) | other ends (us) | drops |
|---|---|---|---|
| typ, 27 C | 14.33 | 14.55 at -40 C, 14.55 at 125 C | 0 |
| slow, 125 C | 14.53 | 14.61 at -40 C | 0 |
| fast, -40 C | 14.43 | 14.65 at 125 C | 0 |

The ideal DAC gave 14.25, 14.33 and 14.35 us at the corners' own temperatures (whole CI run on 7997f4d).

In hand runs of the lock sweep's plant files from `signoff sim` at typ_1p20V_27C and slow_1p14V_125C, four further start phases at N = 12 and -40 C, at typ and at slow, each locked in 13.8 to 14.6 us and held for about 25 us. With the failing plant's own line times put in (code lines 11 ns with 4 ns dead time, sub cells 3 ns), the typ, -40 C sweep still locked in 14.47 us with no drop. The acquisition there lasts about 90 reference cycles, since the preset lands within 1 LSB, and the phase error stays within 140 ps.

The settling deck (ring and divider fitted, DAC, pump, detector, sampler and the integral logic on transistors and in d_cosim) was run at tt, 1.20 V, -40 C, N = 12, band 7, at the acquisition gain with the acquisition leg on, for 320 reference cycles from the lock code (``make acquire-long``, doc/notes/loop-acquisition-cold.md): in_window was high at all 320 logic clocks, and the code hunted 104.9 to 108.9 LSB with the main edge within -74 and +58 ps of the reference. Started 6 LSB above and 6 LSB below the lock code, 120 cycles each, in_window was high at every clock from the first, with the same hunt.

## Conclusion

The fault was not reproduced. The DAC's step at the control node is slower than the failing plant took it for code0 at every temperature, but its lines move together, and the hunt at the acquisition gain stays well inside the window on the settling deck and in the plant. No circuit or logic was changed. The rows stay, so a later change to the DAC, the latency or the gains that does grow the hunt fails CI.
