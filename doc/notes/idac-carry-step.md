# DAC: code steps at the unary carries

The carry bench (`make idac-carries`, benches/idac_carry.sp) steps the code up and back across every unary carry, 31 to 32 through 223 to 224. Each carry is approached by a 32-code jump to the code below it, held 200 ns so that the jump has settled, and each one-code step is held 60 ns. It measures the current in a copy of the ring's reference load with the ring's 2.2 pF and cell gates on the control node. The final value of a step is the mean of the last 5 ns of its hold, and the LSB is the mean step between codes 31 and 224. For each step the bench prints the overshoot, the last time the current lies more than 1/4 LSB from its final value, and the error, the largest distance from the final value from 20 ns after the step to the end of its hold. The first cut held only 80 ns after each jump, which at the slow corner left up to 1.6 LSB of the jump's tail in the next step.

All figures are from the schematic of bias and idac.

## Cause

The first cut was run with node voltages saved. Three effects gave the overshoot and the slow tail.

- At a carry every binary slice changes route. The dump diode carried very different currents from the output diode, so dump and out sat 95 mV apart at code 31 and 145 mV apart at code 223. The slices' drains carried that swing, and its charge went into out, whose mirror gate recovers with a time constant near 17 ns at code 31. This gave most of the 6.8 LSB.
- The cell that joins the divider swings its drain about 0.4 V, from out or dump up to div, and takes that charge from div. The 256 parts hold about 30 pF of gate between div and vgd, so div and vgd fell together by 7 to 20 mV and recovered over 50 to 100 ns. vgd also set the gates of the cells' cascodes, so every whole cell's current moved with it. The cell that leaves the divider for out drops the same charge into out.
- The slices' out switches, 18 um of channel in all, put their channel charge into out as they turn on or off.

## Fix

ip/idac.sp now differs from the first cut in four places.

| change | devices | what it removes |
|---|---|---|
| dump held at out's level | XSD, XLD, XND, XCD, XLR | The pedestal passes through the diode XLR, whose gate sits one Vgs above out. XLD copies it at about the same current, so its source, the dump node, lands on out's level, and the thick-oxide XND sinks the dump current. dump now sits within 10 mV of out from code 0 to 255 at the three corners (DC operating points). |
| cascode gate bias of its own | XRDC, XMPC, XRGC, XCVC | A twin of the divider gate chain sets vgc for the nine cascodes, so a kick on div and vgd no longer moves the cell currents. |
| smaller slice switches | XAQ0 to XBU7 | 0.15 to 0.6 um instead of 0.5 to 8 um, which cuts the switch channel into out from 22 to 2.6 um. |
| drain charge from the select line | XK1 to XK8 | A 20 fF cap_cmim from each cell's drain to its divider select drives the drain across the gap between out or dump and div as the cell changes route. |

## Results

Carry bench at each corner on the released sources (`make idac-carries CORNER=...`). The first cut is the same bench on the earlier ip/idac.sp. Errors are in LSB.

| corner | overshoot, first cut | overshoot | error from 20 ns, first cut | error from 20 ns | worst step | longest settling (ns) | CPU (min) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 6.80 | 0.27 | 4.35 | 0.36 | 32 to 31 | 28.1 | 1.16 |
| slow_1p14V_125C | 8.68 | 0.05 | 4.83 | 0.59 | 223 to 224 | 32.8 | 1.14 |
| fast_1p26V_m40C | 6.59 | 0.34 | 3.30 | 0.25 | 63 to 64 | 20.6 | 1.15 |

Each step at the three corners follows. Of the 42 steps, 24 lie within 1/4 LSB from 20 ns on, 10 at typ, 2 at slow and 12 at fast. The figure is missed at every corner, at fast by 0.005 LSB.

| step | typ error | typ overshoot | slow error | slow overshoot | fast error | fast overshoot |
|---|---|---|---|---|---|---|
| 31 to 32 | 0.18 | 0.18 | 0.24 | 0.02 | 0.13 | 0.14 |
| 32 to 31 | 0.36 | 0.05 | 0.50 | 0.02 | 0.25 | 0.06 |
| 63 to 64 | 0.27 | 0.27 | 0.16 | 0.01 | 0.25 | 0.34 |
| 64 to 63 | 0.31 | 0.07 | 0.46 | 0.02 | 0.15 | 0.01 |
| 95 to 96 | 0.22 | 0.22 | 0.29 | 0.03 | 0.23 | 0.34 |
| 96 to 95 | 0.26 | 0.06 | 0.44 | 0.02 | 0.09 | 0.01 |
| 127 to 128 | 0.20 | 0.20 | 0.29 | 0.00 | 0.21 | 0.29 |
| 128 to 127 | 0.16 | 0.05 | 0.35 | 0.03 | 0.15 | 0.11 |
| 159 to 160 | 0.07 | 0.07 | 0.40 | 0.01 | 0.22 | 0.30 |
| 160 to 159 | 0.19 | 0.08 | 0.29 | 0.02 | 0.22 | 0.17 |
| 191 to 192 | 0.12 | 0.12 | 0.50 | 0.03 | 0.13 | 0.19 |
| 192 to 191 | 0.12 | 0.12 | 0.25 | 0.05 | 0.11 | 0.15 |
| 223 to 224 | 0.16 | 0.11 | 0.59 | 0.01 | 0.16 | 0.23 |
| 224 to 223 | 0.09 | 0.09 | 0.28 | 0.02 | 0.07 | 0.10 |

The step 224 to 223 reads 1.22 to 1.26 LSB at the three corners, against a DC step of 1.005 LSB at typ_1p20V_27C (`idac_step.py --codes`, run with the thin-oxide XND of the table below), so that code still carries a tail longer than the 60 ns hold.

## What limits the step

An ideal 1 LSB current step into out, a diagnostic deck that is not part of the IP, leaves the following error at 20 ns. The same step straight into the control node leaves at most 0.04 LSB, so the output mirror's gate, about 7 pF against 0.4 mS at code 31, sets the floor.

| code | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|
| 31 | 0.51 | 0.71 | 0.36 |
| 223 | 0.22 | 0.42 | 0.11 |

Below code 100 a step that does not overshoot can't meet 1/4 LSB within 20 ns at the typical and slow corners. The carry steps at typ come in under this floor, which points to the remaining switch and drain charge giving them a lead. Meeting the figure at slow needs a faster output mirror. XNO and XNM at L = 4 um and the same W/L, a quarter of the gate, brought the worst error to 0.33 LSB at typ, with 0.61 LSB of overshoot at 63 to 64, and 0.29 LSB at slow (full carry bench). The span fell to 54.32%, and the DAC devices' noise at the control node rose by 2.6% rms at code 128 (the noise deck above). With 25 fF select caps it read 0.38 LSB at both corners. Since the noise rises, the mirror keeps L = 8 um.

## Other DAC figures

| figure | corner | first cut | now |
|---|---|---|---|
| largest step, 127 to 129 (LSB), `make idac-step` | typ_1p20V_27C | 0.0327 | 0.0330 |
| largest step, 127 to 129 (LSB) | slow_1p14V_125C | 0.0769 | 0.0770 |
| largest step, 127 to 129 (LSB) | fast_1p26V_m40C | 0.0225 | 0.0234 |
| span (%) | typ, slow, fast | 54.49, 52.59, 55.81 | 54.49, 52.60, 55.81 |
| bias and idac power (mW) | typ, slow, fast | 0.344, 0.278, 0.415 | 0.367, 0.297, 0.444 |
| largest DNL at a carry (LSB), `idac_step.py --codes`, thin-oxide XND | typ_1p20V_27C | not run | 0.051 at 32 |
| control current 2 us after rst_n rises, from DC (%) | typ_1p20V_27C, 27 C | +0.07 | -0.10 |
| the same | slow_1p14V_125C, 125 C | -0.67 | -0.83 |
| the same | typ_1p20V_27C, 125 C | not run | -0.37 |
| the same | fast_1p26V_m40C, 125 C | not run | -0.21 |
| the same | slow_1p14V_125C, -40 C | not run | -0.04 |
| DAC devices' noise at the control node, 10 kHz to 25 MHz, code 128 | typ_1p20V_27C | 1 | 0.989 |
| the same, code 32 | typ_1p20V_27C | 1 | 0.995 |

The start-up figures come from a hand deck of bias and idac with the carry bench's ring load, code 128 and rst_n released at 1 us. A copy of the 8 um pedestal source for XSD took the slow corner to -1.17%, because it added 10% to pref's gate load, so XSD is a short 7 um by 2 um device. The noise figures are the ratio of the DAC devices' summed output noise in the model bench's control-node noise deck (benches/model/ctl_noise.sp) run by hand at band 4. They are .noise estimates, since ngspice's devices are silent in transient.

## What was tried

Each change below was run on a copy of the DAC in the carry bench at the typical corner, stepping at the carries of 32 and 224 only, with the 80 ns lead of the first cut. The error is the worst of the four steps from 20 ns on, with the LSB taken from those two carries.

| change | worst error from 20 ns (LSB) |
|---|---|
| first cut | 4.36 |
| dump held at out by an ideal source (diagnostic) | 1.81 |
| the same with vgd held by an ideal source (diagnostic) | 2.11 |
| dump held by XLD and XND | 1.77 |
| the same with small slice switches | 1.24 |
| dump held, cascodes on their own bias | 1.40 |
| the same with small slice switches | 1.27 |
| the same with dummy switches on out instead | 2.57 |
| dump held, 20 fF select caps, cascodes on vgd, first-cut switches | 1.52 |
| dump held, own cascode bias, small switches, 15 fF select caps | 0.45 |
| the same with 25 fF | 0.41 |
| the same with 20 fF cap_cmim and a full copy of the pedestal source for XSD | 0.43 |
| as released but with a thin-oxide XND of 16 by 4 um, full bench at typ, slow and fast | 0.43, 0.59, 0.35 |
| whole cells into a pmos common-gate bus held near div's level | 4.47 |

The dummy switches tripled the error of the up steps, which points to the slices' switch charge having partly offset the drain charge that the cell leaving the divider drops into out. The common-gate bus needed transmission gates to reach 0.65 V and its level moved by 100 mV with the number of whole cells.

## Open

The error from 20 ns on reaches 0.36, 0.59 and 0.25 LSB at the typical, slow and fast corners, against 1/4 LSB, and the output mirror's own time constant keeps an ideal step at 0.36 to 0.71 LSB at code 31. The alternative in the architecture, holding the integer code with hysteresis over a sub-LSB path that spans two LSB, would keep the code off the carries in lock and is a change to the logic. The model's DAC is still ideal.

## Third cut, not kept

A third cut shortened the output mirror to 12.8 by 4 um at the same W/L (its gate's time constant at code 31 from 17.5 to about 8 ns at typ), the cascodes to 12 by 2 um and the select caps to 15 fF (commit 8d91cdb). The idac_carries bench gave an error from 20 ns after every carry of 0.237, 0.204 and 0.198 LSB and a worst overshoot of 0.27, 0.20 and 0.81 LSB at typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C, but 0.254 LSB at typ and 125 C, 0.267 at slow and -40 C and 0.329 at fast and 125 C (signoff sim, schematic). Fixed-code drift stayed at 2.15% typ and 3.97% fast, and the model bench's jitter at typ moved from 63.22 to 62.98 ps. With it and the divider's new clear, the whole top's operating point at fast_1p26V_m40C failed at several codes and the loop bench's transistor run could not be started reliably in the time left, so the released cells keep the second cut. The route change's charge on div follows the gap between out and div, which one select cap size matches at one gap only, so the third cut misses away from each corner's own temperature as well.

## Third cut tried again, not kept

With the loop bench's ring now started from a running ring's state on all ten phases (doc/notes/loop-fast-operating-point.md), the third cut (commit 8d91cdb's ip/idac.sp on the cells of commit 9f777c1) was run again through `signoff sim signoff/nevlock.toml oscillator model loop idac_carries -j 8` (schematic, 13.8 minutes, 90 CPU-minutes). The loop locked at all three corners with model_error_pct 2.8, 3.1 and 0.5% (typ, slow, fast), the model bench gave jitter 62.98 ps at typ, bandwidth 1.526 to 1.995 MHz, lock time at most 14.57 us and ramp headroom at least 32.12 LSB, and the carry bench's worst overshoot read 0.81 LSB at fast_1p26V_m40C. But the oscillator bench's start deck found no operating point at slow_1p14V_125C and -40 C (gmin and source stepping failed on a singular matrix at the bias's resistor), so the range and overlap rows went unmeasured there, and the released cells keep the second cut.
