# Detector: the leading side's sign ended short of half a period

## Failure

The detector duty bench (benches/detector_duty.sp, N = 10 at 500 MHz, the whole divider and the reference flop) reads the sampler's decision at 16 reference phases over a whole period. At the typical corner, with a reference leading the main edge by 9.0, 9.4 and 9.8 ns, the sampler decided early in both windows read and e1 carried the whole window, so the loop would lower the frequency. A reference leading by 8.0 ns or less, down to the window, was decided late, as it should be. The trailing side was right from the window out to 9.8 ns. The reference's duty made no difference to these decisions.

## Cause

div_half was then the one-cycle pulse that leaves the count's mid-state, and it cleared the reference flop for a whole ring period. In the bench it rose 10.8 ns before the main edge that raises div_main and was held for one cnt period, so it ended about 8.8 ns before that edge. A reference edge arriving while the clear is held is lost, so ref_t stayed low through the next window. The flip between the two saturated signs therefore sat at the end of the clear, about 8.8 ns ahead of main (0.44 T_ref), and not at half a period. The stable point and the window were unaffected, but while the loop slips cycles the early sign held for about 54% of the period against 42% for the late sign.

## Fix

The clear now ends on the lead edge that comes T/5 before the count's mid-state, N/2 ring periods before the main edge that raises div_main. For even N a copy of the lead retimer (xlead) falls on that lead edge and gates the one-cycle pulse, now named mid, off. For odd N the mid-state falls between two main edges, so a flop clocked by lead's falling edge (xfall) samples xnext and ends the clear there. The flop's clock-to-output and the two gates after it take up most of the T/5, so the clear releases close to the mid-state. The idle flop that kept the lead load equal now does this work, and main and lag each carry an idle inverter to match the one added on lead.

At the typical corner at 500 MHz the divider check (benches/divider_check.py, schematic) puts the release 0.065 T (130 ps) before the mid-count main edge at N = 10 and 0.024 T (48 ps) before it at N = 11. The divider's power rose from 0.183 to 0.217 mW at N = 10, and div_lead, div_main and div_lag keep their buffers, with delays within 3 ps of before.

## Results

The runs below are schematic, in ngspice at the typical corner (typ_1p20V_27C), reading windows 2 and 3 after the rst_n release. They were made by `benches/detector_duty.py --corner typ_1p20V_27C --workers 2` with the duties and phases given. Only the phases near the flip were run.

| duty | phases (ns, negative leading) | wrong sign | where | CPU minutes |
|---|---|---|---|---|
| 50% | -9.9, -9.8, -9.4, -9.0, -8.0, 8.0, 9.0, 9.4, 9.8, 9.9 | 1 | reference trailing by 9.9 ns | 20.2 |

Every decision from 8.0 to 9.8 ns on either side had the owed sign, and in every run both windows agreed, with the wider of e1 and e2 about 836 to 844 ps against 0 ps. The flip now lies between the reference trailing by 9.8 and by 9.9 ns, which is 0.1 to 0.2 ns past T_ref/2 on the leading side, against 1.2 ns short of it before. A reference trailing by 9.9 ns is decided late, since its edge falls just after the clear's release and is kept as a leading edge.
