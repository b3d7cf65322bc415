# Pump bench: the copy ratio read with the control node free

## Failure

The first pump bench deck held e1 or e2 high in an operating point of the whole
control chain (bias, idac at code 128, vco at band 4, taps and pump) and read
the pump's step at ictl over the DAC's current. At typ_1p20V_27C it printed
0.166 for a late pulse and 0.128 for an early one, against a copy of 1/7
(`signoff sim signoff/nevlock.toml pump`, schematic, hand run before commit
01d975b).

## Cause

With the pulse held at DC, the ring's reference load carries the pump's step as
well, so ictl moves and the copy follows it. The deck read α/(1 - α) and
α/(1 + α), not α. In the loop a pulse lasts far less than the control node's
pole, so ictl does not move during it.

## Fix

The chain with an idle pump now sets the control current and ictl, and three
more pumps (idle, early and late) are held at that voltage for a second
operating point. Both steps then read 0.1445 at typ_1p20V_27C, 0.1392 at
slow_1p14V_125C and 0.1510 at fast_1p26V_m40C (whole CI run on 4660a06,
schematic). A first version of the held deck also printed the ratio negative,
because a source's current flows into its positive node. The deck now reads a
pump's sink as -i, and the bench's tests run it on stand-in cells whose late
and early steps differ, in both signs.
