# Detector: the leading side's sign ended short of half a period

## Failure

The detector duty bench (benches/detector_duty.sp, N = 10 at 500 MHz, the whole divider and the reference flop) reads the sampler's decision at 16 reference phases over a whole period. At the typical corner, with a reference leading the main edge by 9.0, 9.4 and 9.8 ns, the sampler decided early in both windows read and e1 carried the whole window, so the loop would lower the frequency. A reference leading by 8.0 ns or less, down to the window, was decided late, as it should be. The trailing side was right from the window out to 9.8 ns. The reference's duty made no difference to these decisions.

## Cause

div_half was then the one-cycle pulse that leaves the count's mid-state, and it cleared the reference flop for a whole ring period. In the bench it rose 10.8 ns before the main edge that raises div_main and was held for one cnt period, so it ended about 8.8 ns before that edge. A reference edge arriving while the clear is held is lost, so ref_t stayed low through the next window. The flip between the two saturated signs therefore sat at the end of the clear, about 8.8 ns ahead of main (0.44 T_ref), and not at half a period. The stable point and the window were unaffected, but while the loop slips cycles the early sign held for about 54% of the period against 42% for the late sign.

## Fix

The clear now ends on the lead edge that comes T/5 before the count's mid-state, N/2 ring periods before the main edge that raises div_main. For even N a copy of the lead retimer (xlead) falls on that lead edge and gates the one-cycle pulse, now named mid, off. For odd N the mid-state falls between two main edges, so a flop clocked by lead's falling edge (xfall) samples xnext and ends the clear there. The flop's clock-to-output and the two gates after it take up most of the T/5, so the clear releases close to the mid-state. The idle flop that kept the lead load equal now does this work, main and lag each carry an idle inverter to match the one added on lead, and the reference flop's clock carries the same inverter as main so that its clock-to-output delay still cancels against the retimers'.

The divider check (benches/divider_check.py, schematic, 500 MHz) gives the figures below. The release is counted from the instant N/2 ring periods before the main edge that raises div_main, positive when the clear ends before it. Delays are from each tap's rising edge to div_lead, div_main and div_lag, and edges are the slowest 20 to 80% rise or fall of the three.

| corner | N | release (ps before the mid-state) | delays lead, main, lag (ps) | slowest edge (ps) | power (mW) | CPU s |
|---|---|---|---|---|---|---|
| typ_1p20V_27C   | 8  | 130 | 193.0, 191.3, 191.0 | 44.0 | 0.249 | 297 for N = 8 and 12 |
| typ_1p20V_27C   | 10 | 130 | 193.1, 191.5, 191.3 | 44.0 | 0.217 | 106 |
| typ_1p20V_27C   | 11 | 48  | 193.1, 191.5, 191.3 | 44.0 | 0.208 | 105 |
| typ_1p20V_27C   | 12 | 132 | 192.3, 191.5, 191.2 | 44.0 | 0.205 | |
| slow_1p14V_125C | 10 | 24  | 268.3, 268.5, 266.8 | 53.9 | 0.193 | 216 for N = 10 and 11 |
| slow_1p14V_125C | 11 | -88 | 268.3, 268.5, 267.0 | 53.9 | 0.185 | |

Every run counted N and passed the check's other timing. Before the change the same check gave 0.212, 0.183, 0.173 and 0.173 mW at N = 8, 10, 11 and 12 at the typical corner, with delays of 191.8, 189.7 and 188.5 ps at N = 10, so the divider draws about 0.03 mW more, from the flop on lead's falling edge and the three inverters, and its outputs come about 2 ps later, alike on all three.

Because the clear ends on a lead edge, its release moves with the ring period as T/5 less the flop and gate delays, which come to about 270 ps at the typical corner for even N. It should then release about 230 ps before the mid-state at 400 MHz and about 60 ps before it at 600 MHz. These two figures are estimates from the 500 MHz runs and were not simulated. At slow_1p14V_125C the delays are about 100 ps longer, so at odd N the clear releases after the mid-state (88 ps at 500 MHz), and the leading side's sign would end that much short of T_ref/2 there.

## Results

The runs below are schematic, in ngspice at the typical corner (typ_1p20V_27C), reading windows 2 and 3 after the rst_n release. They were made by `benches/detector_duty.py --corner typ_1p20V_27C --workers 2` with the duties and phases given, the phases near the flip first and the rest of the bench's 16 phases after.

| duty | phases (ns, negative leading) | wrong sign | where | CPU minutes |
|---|---|---|---|---|
| 50% | -9.9, -9.8, -9.4, -9.0, -8.0, 8.0, 9.0, 9.4, 9.8, 9.9 | 1 | reference trailing by 9.9 ns | 20.2 |
| 30% | -9.8, -9.4, -9.0, -8.0, 8.0, 9.0, 9.4, 9.8 | 0 | | 31.2 for 30% and 70% |
| 70% | -9.8, -9.4, -9.0, -8.0, 8.0, 9.0, 9.4, 9.8 | 0 | | |
| 30%, 50%, 70% | -6.0, -3.0, -1.0, -0.6, 0.6, 1.0, 3.0, 6.0 | 0 | | 49.0 for the three |

The first 50% run was made before the reference flop's clock took the load of main's idle inverter, which moved the detector's clock-to-output skew by about 2 ps, and all the others after it. Every decision from the window out to 9.8 ns on either side had the owed sign at every duty, and in every run both windows agreed, with the wider of e1 and e2 about 836 to 844 ps against 0 ps. The flip now lies between the reference trailing by 9.8 and by 9.9 ns, which is 0.1 to 0.2 ns past T_ref/2 on the leading side, against 1.2 ns short of it before. A reference trailing by 9.9 ns is decided late, since its edge falls just after the clear's release and is kept as a leading edge.

At slow_1p14V_125C, 50% duty, the reference leading and trailing by 9.4 and 9.8 ns gave the owed sign in both windows (`benches/detector_duty.py --corner slow_1p14V_125C --workers 2`, 5.7 CPU minutes).

The detector bench (`signoff sim signoff/nevlock.toml detector --corner typ_1p20V_27C`, schematic, 10 mismatch samples) gives a static phase error of -12.1 ± 38.5 ps (mean and 3 sigma) in 7.2 CPU minutes, against -11.9 ± 30.9 ps from the same command on the design before the change. Without mismatch (`benches/detector.py --corner typ_1p20V_27C`) it gives -6.3 ps against -3.9 ps, about one step of its 2 ps search bracket, with a clock-to-output skew of -1.1 ps as before. The samples do not compare one for one. Most samples' window middles moved by a few ps while one sample's phase error moved by 32 ps, which points to the added devices changing the random draws rather than to a shift of the design, but this was not checked further.
