# DAC: code steps at the unary carries

The carry bench (`make idac-carries`, benches/idac_carry.sp) steps the code up and back across every unary carry, 31 to 32 through 223 to 224. Each carry is approached by a 32-code jump to the code below it, held 200 ns so that the jump has settled, and each one-code step is held 60 ns. It measures the current in a copy of the ring's reference load with the ring's 2.2 pF and cell gates on the control node. The final value of a step is the mean of the last 5 ns of its hold, and the LSB is the mean step between codes 31 and 224. For each step the bench prints the overshoot, the last time the current lies more than 1/4 LSB from its final value, and the error, the largest distance from the final value from 20 ns after the step to the end of its hold. The first cut held only 80 ns after each jump, which at the slow corner left up to 1.6 LSB of the jump's tail in the next step.

All figures are from the schematic of bias and idac.

## Cause

The first cut was run with node voltages saved. Three effects gave the overshoot and the slow tail.

- At a carry every binary slice changes route. The dump diode carried very different currents from the output diode, so dump and out sat 95 mV apart at code 31 and 145 mV apart at code 223. The slices' drains carried that swing, and its charge went into out, whose mirror gate recovers with a time constant near 17 ns at code 31. This gave most of the 6.8 LSB.
- The cell that joins the divider swings its drain about 0.4 V, from out or dump up to div, and takes that charge from div. The 256 parts hold about 30 pF of gate between div and vgd, so div and vgd fell together by 7 to 20 mV and recovered over 50 to 100 ns. vgd also set the gates of the cells' cascodes, so every whole cell's current moved with it. The cell that leaves the divider for out drops the same charge into out.
- The slices' out switches, 18 um of channel in all, put their channel charge into out as they turn on or off.

The second cut was run with node voltages saved again, and with an ideal step into out as a reference.

- The output mirror's gate, 7 pF against about 0.4 mS at code 31, recovers with a time constant of 17.5 ns at the typical corner and 25.7 ns at the slow corner, so even an ideal 1 LSB step into out lay 0.52 and 0.68 LSB off after 20 ns.
- A route change moves a cell's drain by about 0.35 V, and the 24 by 4 um cascode lets its source move by about 3 mV. That source node, mostly the cascode's own gate, then gives up or takes its charge over about 10 ns, which put a 0.4 LSB bump into out at the low carries once the mirror was fast.
- The select cap of a cell that leaves the divider is driven by the nmos div switch's own gate line, and the pmos div switch opens one inverter later, so part of the cap's pull is drawn from div. The cell that joins the divider floats for about 150 ps before its div switch closes, and its cap lifts its drain past div's level, so the excess drops into div. div and vgd then move together by 5 to 20 mV and recover through the gate chain over 30 to 60 ns. The gap that the select caps must bridge also shrinks from about 0.4 V at code 31 to 0.27 V at code 223, since out rises with the code, so one cap size can't balance every carry.

## Fix

ip/idac.sp now differs from the first cut in six places. The first four rows came with the second cut. The third cut shortened the output mirror and the cascodes and took the select caps from 20 to 15 fF.

| change | devices | what it removes |
|---|---|---|
| dump held at out's level | XSD, XLD, XND, XCD, XLR | The pedestal passes through the diode XLR, whose gate sits one Vgs above out. XLD copies it at about the same current, so its source, the dump node, lands on out's level, and the thick-oxide XND sinks the dump current. dump now sits within 10 mV of out from code 0 to 255 at the three corners (DC operating points). |
| cascode gate bias of its own | XRDC, XMPC, XRGC, XCVC | A twin of the divider gate chain sets vgc for the nine cascodes, so a kick on div and vgd no longer moves the cell currents. |
| smaller slice switches | XAQ0 to XBU7 | 0.15 to 0.6 um instead of 0.5 to 8 um, which cuts the switch channel into out from 22 to 2.6 um. |
| drain charge from the select line | XK1 to XK8 | A 15 fF cap_cmim (20 fF in the second cut) from each cell's drain to its divider select drives the drain across the gap between out or dump and div as the cell changes route. |
| shorter output mirror | XNO, XNM | 12.8 by 4 um instead of 25.6 by 8 um, a quarter of the gate at the same W/L. XNM is 12.75 um wide, 0.4% narrow, because the short pair's ratio rises with ictl sitting 0.3 V above out. |
| shorter cascodes | XC1 to XC9 | 12 by 2 um instead of 24 by 4 um, so the cell's source node settles within a few ns of a route change. |

## Results

The carry bench was run at each corner on the sources of commit 8d91cdb with `signoff sim signoff/nevlock.toml idac_carries --corner NAME`, one corner at a time. The first and second cuts are the same bench on the earlier ip/idac.sp (`make idac-carries CORNER=...`). Errors are in LSB.

| corner | error from 20 ns, first cut | second cut | now | overshoot, first cut | second cut | now | worst error now | longest settling now (ns) | CPU now (min) |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 4.35 | 0.36 | 0.237 | 6.80 | 0.27 | 0.27 | 224 to 223 | 17.4 | 1.23 |
| slow_1p14V_125C | 4.83 | 0.59 | 0.204 | 8.68 | 0.05 | 0.20 | 192 to 191 | 17.5 | 0.88 |
| fast_1p26V_m40C | 3.30 | 0.25 | 0.198 | 6.59 | 0.34 | 0.81 | 160 to 159 | 11.2 | 0.91 |

All 42 steps lie within 1/4 LSB from 20 ns on at the three corners. The margin is thin at the typical corner, where 224 to 223 reads 0.237. The fast corner overshoots by up to 0.81 LSB (160 to 159), and its steps from 63 to 64 and 95 to 96 and its down steps from 128 and above stay outside 1/4 LSB for 8 to 11 ns, all within the first 20 ns. Each step follows.

| step | typ error | typ overshoot | slow error | slow overshoot | fast error | fast overshoot |
|---|---|---|---|---|---|---|
| 31 to 32 | 0.14 | 0.22 | 0.06 | 0.06 | 0.03 | 0.20 |
| 32 to 31 | 0.09 | 0.03 | 0.18 | 0.01 | 0.10 | 0.22 |
| 63 to 64 | 0.14 | 0.27 | 0.06 | 0.06 | 0.04 | 0.61 |
| 64 to 63 | 0.11 | 0.07 | 0.13 | 0.01 | 0.02 | 0.17 |
| 95 to 96 | 0.09 | 0.20 | 0.07 | 0.02 | 0.03 | 0.48 |
| 96 to 95 | 0.06 | 0.05 | 0.06 | 0.04 | 0.03 | 0.17 |
| 127 to 128 | 0.05 | 0.06 | 0.06 | 0.00 | 0.04 | 0.33 |
| 128 to 127 | 0.10 | 0.11 | 0.08 | 0.08 | 0.15 | 0.40 |
| 159 to 160 | 0.05 | 0.04 | 0.13 | 0.01 | 0.07 | 0.20 |
| 160 to 159 | 0.09 | 0.10 | 0.05 | 0.05 | 0.20 | 0.81 |
| 191 to 192 | 0.08 | 0.07 | 0.15 | 0.02 | 0.02 | 0.05 |
| 192 to 191 | 0.22 | 0.24 | 0.20 | 0.20 | 0.15 | 0.41 |
| 223 to 224 | 0.09 | 0.09 | 0.09 | 0.02 | 0.03 | 0.08 |
| 224 to 223 | 0.24 | 0.26 | 0.17 | 0.17 | 0.12 | 0.43 |

The step 224 to 223 still reads 1.14 to 1.15 LSB at the three corners, so that code carries a tail longer than the 60 ns hold, as in the second cut.

The bench was also run away from each corner's own temperature. The first two rows are `signoff sim signoff/nevlock.toml idac_carries --corner typ_1p20V_27C --at temp=-40,125`. The other two are the same bench deck run by hand with a header from benches/lib/header.py at that temperature, on the same devices.

| corner and temperature | error from 20 ns, second cut | now | worst step now | overshoot now |
|---|---|---|---|---|
| typ_1p20V_27C at -40 C | not run | 0.204 | 224 to 223 | 0.62 |
| typ_1p20V_27C at 125 C | not run | 0.254 | 192 to 191 | 0.25 |
| slow_1p14V_125C at -40 C | 0.415 | 0.267 | 224 to 223 | 0.51 |
| fast_1p26V_m40C at 125 C | 0.487 | 0.329 | 160 to 159 | 0.87 |

Three of the four miss 1/4 LSB. At the fast corner and 125 C out sits at 0.17 V and div at 0.57 V, so the gap is widest there, and the 15 fF select caps no longer bring the drains across it before the div switches close.

The bench's current carries a ripple that alternates sign at every time step, about ±0.1 LSB after each code edge, which is the trapezoidal rule's ringing and not the circuit. The bench integrates with trap, so the figures above include it. With Gear integration in a copy of the deck, the second cut read 0.31 LSB at the typical corner instead of 0.36.

## What limits the step

An ideal current step of 395 nA into out, 1 LSB at the typical corner, in a diagnostic deck that is not part of the IP (Gear integration), gives the following largest error from 20 ns on, as a share of the step. The time constant is fitted from 5 to 40 ns after the step.

| code and corner | second cut, error (LSB) | second cut, time constant (ns) | now, error (LSB) | now, time constant (ns) |
|---|---|---|---|---|
| 31, typ_1p20V_27C | 0.52 | 17.5 | 0.10 | 8.1 |
| 31, slow_1p14V_125C | 0.68 | 25.7 | 0.23 | 10.3 |
| 31, fast_1p26V_m40C | 0.38 | 13.2 | 0.05 | 7.6 |
| 223, typ_1p20V_27C | 0.21 | 9.4 | 0.03 | 7.1 |
| 223, slow_1p14V_125C | 0.39 | 13.9 | 0.08 | 8.1 |

The mirror no longer sets the floor except at code 31 at the slow corner, where it leaves 0.23 LSB by itself. The rest of the error comes from the route change's charge on div, whose size follows the gap between out and div and the order in which the route switches move.

## Other DAC figures

The second cut's figures are from the same commands on the sources of commit d737b25, run again for this note, except where marked as taken from the earlier version of this note.

| figure | corner | second cut | now |
|---|---|---|---|
| largest step, 127 to 129 (LSB), `idac_step.py --corner` | typ_1p20V_27C | 0.0330 (note) | 0.0348 |
| the same | slow_1p14V_125C | 0.0770 (note) | 0.0828 |
| the same | fast_1p26V_m40C | 0.0234 (note) | 0.0251 |
| span (%) | typ, slow, fast | 54.49, 52.60, 55.81 (note) | 54.23, 52.76, 55.63 |
| bias and idac power (mW) | typ, slow, fast | 0.367, 0.297, 0.444 (note) | 0.368, 0.298, 0.444 |
| DNL, every code (LSB), `idac_step.py --codes` | typ_1p20V_27C | -0.029 to 0.072 | -0.034 to 0.083 |
| DNL at the carry to 32 (LSB) | typ_1p20V_27C | 0.051 | 0.058 |
| end-point INL (LSB) | typ_1p20V_27C | 0 to 2.44 | 0 to 2.77 |
| control current 2 us after rst_n rises, from DC (%), `make idac-start` | typ_1p20V_27C | -0.085 | -0.075 |
| the same | slow_1p14V_125C | -0.82 | -0.74 |
| fixed-code drift, band 4, code 128 (%), `benches/drift.py --jobs 2` | typ | 2.25 | 2.15 |
| the same | slow | not run | 1.29 |
| the same | fast | 3.99 | 3.97 |
| the same | ff, 1.14 V, bcs passives (`--point ff_bcs_low`) | not run | 3.85 |
| DAC devices' output noise at the control node, 10 kHz to 25 MHz, code 128 | typ_1p20V_27C | 1 | 1.009 |
| the same, code 32 | typ_1p20V_27C | 1 | 1.006 |
| bias devices' output noise at the control node, code 128 | typ_1p20V_27C | 1 | 1.010 |
| the same, code 32 | typ_1p20V_27C | 1 | 1.005 |

With XNM at the full 12.8 um the drift at the fast point read 4.01%, with the control current 0.4% higher at every temperature, so XNM was narrowed to keep the mirror's former ratio. A 5 um mirror (16 by 5 um) also kept the fast drift at 3.99%, but left 0.29 LSB at the slow corner's carry from 32 to 31. The INL's larger bow comes from the short mirror's drain-voltage dependence, since ictl falls as the code rises.

The noise figures are ratios of the summed output noise of the named devices in the model bench's control-node noise deck (benches/model/ctl_noise.sp), run by hand at band 4 on the second cut's and the present sources. They are .noise estimates, since ngspice's devices are silent in transient. Referred to the input through the deck's transfer, the DAC's rise is 1.0% at code 128 and 0.7% at code 32. The output mirror's own noise rose by 5 to 7%, but it is a small part of the DAC's. The model bench (`signoff sim signoff/nevlock.toml model --corner typ_1p20V_27C`, schematic blocks) was run on both sources. Its jitter estimate, from the ring's ISF and .noise, went from 63.22 to 62.98 ps, the DAC's share from 10.66 to 10.45 ps and the bias's from 57.47 to 57.26 ps, because its white and flicker fit weights the spectrum differently from the flat sum above. The same runs give a ramp headroom of 42.45 and 41.14 LSB, a lock time of 14.29 and 14.57 us, and a bandwidth of 1.836 and 1.835 MHz. They took 5.55 and 6.57 CPU-minutes.

## What was tried

### Second cut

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

### Third cut

Each change below was run on a copy of the DAC in the full carry bench at the typical corner (`make idac-carries` deck, 200 ns hold before each carry). The first seven rows used Gear integration to leave out the bench's ringing, the others trap, as the bench does.

| change | worst error from 20 ns (LSB) | worst overshoot (LSB) |
|---|---|---|
| second cut, Gear | 0.31 | 0.19 |
| output mirror 12.8 by 4 um | 0.23 | 0.54 |
| the same with 12 by 2 um cascodes | 0.27 | 0.27 |
| the same with 6 by 1 um cascodes | 0.35 | 0.35 |
| 12 by 2 um cascodes with the divider and cascode gate chains at four times their current | 0.47 | 0.72 |
| 12 by 2 um cascodes with 15 fF select caps | 0.14 | 0.28 |
| the same with 10 fF select caps | 0.19 | 1.14 |
| 15 fF, trap, as released | 0.237 | 0.27 |
| 12.5 fF, trap | 0.21 | 0.65 |
| 12.5 fF, trap, at 125 C | 0.27 | 0.53 |
| 15 fF with the divider gate chain at four times its current, at 125 C | 0.46 | 0.57 |
| 15 fF with a 16 by 5 um mirror, at typ, slow and fast | 0.22, 0.29, 0.22 | 0.23, 0.15, 0.67 |
| route switches XF, XD, XP and XE at 2 um with 12.5 fF select caps, at typ, at fast and 125 C, at slow and -40 C | 0.246, 0.284, 0.241 | 0.25, 0.21, 0.49 |

With 6 by 1 um cascodes the drain moves the source by more, and the cell's current differs by route. A stiffer gate chain brings div and vgd back within 10 ns, but the charge that they return then lands inside the first 20 ns. The select caps trade the low carries, where the gap is widest, against the high ones. Halving the route switches cuts each cell's drain capacitance and so the charge that a gap error leaves, which helped away from the corners' own temperatures, but at the fast corner and 125 C the step from 32 to 31 then settled slowly and read 0.28 LSB, and the typical corner lost margin, so the switches stayed at 4 um.

## Open

At the three corners of the sign-off the error from 20 ns on is 0.237, 0.204 and 0.198 LSB, within 1/4 LSB. Away from those temperatures it reaches 0.254 LSB at the typical corner and 125 C, 0.267 at the slow corner and -40 C, and 0.329 at the fast corner and 125 C. The remaining error is the route change's charge on div. A fixed select cap matches it at one gap between out and div only, and that gap moves with code, process and temperature. Removing it needs the route switches ordered so that a cell's drain is never joined to div while its cap moves it, or div driven from a low impedance across the change.

The other way out, in the architecture, keeps the integer code off the carries in lock with hysteresis over a sub-LSB path that spans two LSB. That needs 16 sub cells of 1/8 LSB in place of 8, with the divider's parts shared out again, and an accumulator that moves the integer code only once the fraction leaves a two-LSB window and then moves the fraction by one LSB the other way. The logic was not changed. The model's DAC is still ideal.
