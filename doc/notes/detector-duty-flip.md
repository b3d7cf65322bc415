# Detector: the leading side's sign ends short of half a period

## Failure

The detector duty bench (benches/detector_duty.sp, N = 10 at 500 MHz, the whole divider and the reference flop) reads the sampler's decision at 16 reference phases over a whole period. At the typical corner, with a reference leading the main edge by 9.0, 9.4 and 9.8 ns, the sampler decided early in both windows read and e1 carried the whole window, so the loop would lower the frequency. A reference leading by 8.0 ns or less, down to the window, was decided late, as it should be. The trailing side was right from the window out to 9.8 ns. The reference's duty made no difference to these decisions.

## Cause

div_half is the one-cycle pulse that leaves the count's mid-state, and it clears the reference flop for a whole ring period. In the bench it rises 10.8 ns before the main edge that raises div_main and is held for one cnt period, so it ends about 8.8 ns before that edge. The sweep places the flip between 9.0 and 8.0 ns ahead of main, which agrees. A reference edge arriving while the clear is held is lost, so ref_t stays low through the next window. The flip between the two saturated signs therefore sits at the end of the clear, about 8.8 ns ahead of main (0.44 T_ref), and not at half a period. The stable point and the window are unaffected, and no false lock is created, since the characteristic still has one crossing of each slope. While the loop slips cycles, however, the early sign holds for about 54% of the period against 42% for the late sign, so the sampler's mean decision leans towards a lower frequency by about 12% of its full scale instead of averaging to zero.

## Fix

None is made here. Ending the clear on the main edge half a reference period ahead of the window, for example by gating div_half off with that main edge, would put the flip within the flop's recovery time of T_ref/2. The acquisition model and the logic's duty sweep should meanwhile take the flip at the measured place rather than at T_ref/2.

## Results

The runs below are schematic, in ngspice at the typical corner (typ_1p20V_27C), reading windows 2 and 3 after the rst_n release. They were made by `benches/detector_duty.py --corner typ_1p20V_27C`, with the duties and phases given.

| duty | phases outside the window | wrong sign | where | CPU minutes |
|---|---|---|---|---|
| 30% | 16, from -9.8 to 9.8 ns | 3 | reference leading by 9.0, 9.4 and 9.8 ns | 60.7 for 30% and 70% |
| 70% | 16, from -9.8 to 9.8 ns | 3 | reference leading by 9.0, 9.4 and 9.8 ns | |
| 50% | 16, from -9.8 to 9.8 ns, in two runs of 9 and 7 phases | 3 | reference leading by 9.0, 9.4 and 9.8 ns | 31.6 |

In every run both windows gave the same decision, and the wider of e1 and e2 agreed with it, each about 838 ps against 0 ps. The slow corner was not run.

## A clear that ends at the mid-count, not kept

A divider that ends div_half on the lead edge T/5 before the count's mid-state, for even and odd N, with the reference flop's clock loaded like main's (commit dd44131), gave the owed sign at every one of the 16 phases at 30, 50 and 70% duty at typ_1p20V_27C, with the flip between 9.8 and 9.9 ns trailing, and at slow_1p14V_125C at 50% duty and +-9.4 and +-9.8 ns (make detector-duty, schematic). The divider check counted every N from 8 to 12 with its slowest output edge at 44.0 ps (typ) and 53.9 ps (slow), and the divider drew about 0.03 mW more. It went out with the DAC's third cut when the whole top's operating point at fast_1p26V_m40C failed at several codes, and was not run in the loop bench, so the released divider keeps the one-cycle clear.

## Tried again with the loop bench's new start, not kept

The whole top's operating point failure that took this clear out came from the ring's initial conditions, which the loop bench now sets on all ten phases (doc/notes/loop-fast-operating-point.md). The divider and reference flop of commit dd44131 were therefore put back on this bench and run again, schematic:

- `signoff sim signoff/nevlock.toml loop detector`, all three corners: lock_corners met, model_error_pct 1.5, 0.0 and 0.7% and lock points +2.1, -56.5 and -12.7 ps (typ, slow, fast); static phase error with mismatch -12.1 +- 38.5, -5.9 +- 53.3 and -17.0 +- 33.3 ps, against -11.9 +- 30.9, -7.3 +- 48.8 and -16.3 +- 25.5 ps with the released clear.
- `benches/detector_duty.py`: at slow_1p14V_125C, 30 and 70% duty, +-9.4 and +-9.8 ns gave the owed sign (7.31 CPU minutes); at fast_1p26V_m40C, 50% duty, the reference trailing by 9.8 ns was decided late and by 9.6 and 9.7 ns early, so there the trailing side's sign ends 0.2 to 0.3 ns short of T_ref/2, since the shorter flop and gate delays release the clear earlier.
- `benches/divider_check.py` at N = 10 and 11: at typ_1p20V_27C, 400 MHz, both counts passed, with the clear ending 0.092 and 0.057 cycles before the mid-state. At slow_1p14V_125C, 400 MHz, N = 11, ref_t rose at 50.8 ns with no reference edge before it, and at 750 MHz, N = 10, ref_t was not cleared at all, since T/5 is shorter there than the flop and gate delays. Both stand with the check's step limit held at 10 ps (commit 1b10d98's check on these cells); a 72 ps ref_c edge at fast_1p26V_m40C and 300 MHz, read with the period-scaled limit, went away with it (doc/notes/divider-output-buffers.md).

A reference flop that sets with no reference edge at odd N in the slow corner is a worse fault than the one the clear mends, so the released divider keeps its one-cycle clear. The odd-N path, a flop on lead's falling edge, is the part to redesign.
