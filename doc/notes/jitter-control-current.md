# Integrated jitter: attempts on the control current's noise

The jitter row asks for at most 15 ps rms from 10 kHz to 25 MHz at the typical corner, with a stretch goal of 10 ps. Before these attempts the model bench (`signoff sim signoff/nevlock.toml model --corner typ_1p20V_27C`) estimated 64.9 ps, of which the bias gave 59.1 ps, the ring's reference load and replica 20.7 ps, the pump 12.1 ps, the DAC 10.9 ps and the ring's own devices 4.7 ps. All figures below are model estimates from the schematic blocks, taken from the ring's ISF and .noise device noise, since ngspice has no periodic noise analysis.

## Attempts

| attempt | change | jitter (ps) | bias | reference load | pump | DAC | ring | sigma-delta | bang-bang | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| before | | 64.88 | 59.07 | 20.74 | 12.12 | 10.92 | 4.70 | 0.97 | 1.01 | 15.47 |
| 1 | bias pair, loads and mirrors at larger area | 33.92 | 21.88 | 19.93 | 11.71 | 10.66 | 4.73 | 0.95 | 0.84 | 14.81 |
| 2 | filtered copy of the bias output, longer DAC mirrors | 25.59 | 9.23 | 19.32 | 11.38 | 6.65 | 4.64 | 0.98 | 0.76 | 14.12 |
| 3 | filter resistor 4 MΩ for leakage, pump return mirror lengthened | no result | | | | | | | | 15.56 |
| 4 | filter resistor 2 MΩ | no result | | | | | | | | 14.38 |

Every run is the model bench at typ_1p20V_27C on the schematic, with bias, idac, vco, taps, dffr, detector, pump and sampler.

### Attempt 1

The bias amplifier's pair went from 2 by 2 µm to 10 by 10 µm, its loads from 1 by 4 µm to 3 by 12 µm, and the mirror devices XMPA, XMPB, XMPO and the tail from 2 µm to 6 µm length at the same W/L. The bias's share fell from 59.1 to 21.9 ps. The bias's spectrum at the control node showed a peak near 300 kHz, where the noise gain of the reference's loop rises, so the fitted flicker figure understates the bias by a third.

The larger mirror gates put five times the capacitance on the loop's dominant node. The reference then overshot after reset release, to 37 µA, and took about 1 µs to settle, where it had settled within 0.2 µs before. That costs the start-up budget, so these sizes were dropped again in attempt 2.

### Attempt 2

The bias's output mirror XMPO now feeds an nmos diode, whose gate reaches a twin through an rppd and cap_cmim low-pass, and a pmos mirror returns the 20 µA to ibias. The filter lies outside the reference's loop, so the loop keeps its original devices and its speed. A bypass nmos shorts the resistor in reset and for about 1.3 µs after release, timed by a weak sink on a small cap and squared by two inverters. The DAC's nmos mirrors from ibias went from 2 µm to 6 µm length at the same W/L.

With 8 MΩ and 10 pF the bias fell to 9.2 ps and the DAC to 6.6 ps. The drift bench then found 4.33% at the fast corner, against 3.70% before the change. The filter's nmos gate leaks about 200 pA at fast and 125 C, which drops 1.65 mV over 8 MΩ and lowers the hot current by 2.5%.

Two other versions were tried with hand noise runs of benches/model/ctl_noise.sp. Source degeneration of the filter's nmos pair cut the resistor's noise but took 4% off the current at slow and 125 C, where the second mirror ran short of drain voltage. The filter moved to the pmos side gave 5.2 ps, but the pmos gate, with 0.75 V across its oxide, leaked 3 nA, and the drop reached 23 mV.

### Attempt 3

The filter's nmos pair is now 12 by 3 µm and the resistor 4 MΩ, which leaves 0.28 mV of leakage drop at fast and 125 C, and the corner sat near 4 kHz. The drift at the fast corner came back to 3.97%. The pump's return mirror XMrd and XMro went from 6 by 0.5 µm to 12 by 1 µm. A hand run of ctl_noise.sp with the other block figures of attempt 2 gave 25.1 ps, with the bias at 11.5 ps and the pump at 7.6 ps.

The model bench gave no figure. At -40 C its DAC operating points at codes 64 and 128 read 62.0 and 69.1 µA, below code 0's 79.0 µA, so the temperature ramp's table failed with "band 0: frequency does not rise with code". In those operating points nfo sat 29 mV below nf, which no leakage explains. With reltol at 1e-5 the same deck put nfo within 0.05 mV of nf and read 90.0 µA. The operating point stops early on the filter node, whose only DC path is the 4 MΩ resistor. In the same deck 2 MΩ converged and 1 MΩ did not, so the hazard is not a simple function of the resistor.

The reference load XMR was also tried at twice its length and width, with the pump's copy to match. The hand noise run gave 19.4 ps with the reference load at 11.4 ps, but the ring fell from 500 to 414 MHz at band 4 and code 128, and the fixed-code drift at the typical corner rose to 10.1%, since the longer load's threshold no longer tracks the ring's loads over temperature. The load was returned to its length before the model bench ran.

A 20 pF filter cap in place of 10 pF gave 24.3 ps in the hand run, less than 1 ps for 13,000 µm² more, and was not kept.

### Attempt 4

The filter's resistor is 2 MΩ, so the corner sits near 8 kHz and the leakage drop near 0.14 mV at fast and 125 C. The hand noise run gave 25.8 ps, with the bias at 12.8 ps. The model bench again gave no figure, for the same reason: at -40 C code 192 read 82.9 µA against 100.7 µA at code 128.

The bias, the DAC and the pump are back as they were before attempt 1, so the jitter row stands at 64.9 ps. The filter needs an operating point that every bench's op finds, for example a filter node with a DC path stiffer than its resistor, before it can return.

## Checks on attempt 4, before it was withdrawn

| check | before | attempt 4 |
|---|---|---|
| drift at typ, -40 to 125 C, band 4, code 128 | 2.39% | 2.05% |
| drift at fast | 3.70% | 3.91% |
| carry overshoot at typ, worst step | 6.80 LSB | 6.76 LSB (32 to 31) |
| carry settling at typ, longest | 51.5 ns | 52.3 ns |
| base current 1 µs after reset release, typ | within 0.1% | within 0.1% |
| same, slow and 125 C | 0.6% low | 1.5% low |
| bias and DAC supply current at code 128, typ | 171.4 µA | 209.8 µA |

The drift figures come from benches/drift.py (`make drift POINT=...`), run on this branch before and after the change. The carry figures come from `make idac-carries`, and before the change from the note on the DAC's carry steps. The rest come from a hand deck of bias and idac at code 128 into a copy of the reference load, with rst_n released at 0.21 µs. The supply current excludes the control current. The extra 38 µA is the filter's second branch and the DAC mirrors' new lengths, about 0.046 mW.

When the bypass lets go, its channel charge leaves the base current 0.3 to 0.4% low, and the filter returns it over about 20 µs, which the loop tracks.

## What remains

The reference load XMR, a 16 µm by 0.26 µm diode that the ring's loads and the pump's copy mirror, gives about 20 ps by itself, more than the whole 15 ps budget allows. Its flicker falls only with a larger area, and a longer device breaks the ring's temperature tracking, as attempt 3 found. A fix needs the ring's loads, the replica and the reference load lengthened together, with the bank and the bias's temperature slope fitted again.

## The filter's return

The filtered bias line came back with thick-oxide mirrors on the filtered node, the diode's own cascode and a bypass whose operating point agrees with the open-bypass one at every point run, within 0.04%. With the control path at eight times, the model bench at typ_1p20V_27C gives the bias 0.89 ps and the DAC 2.58 ps. The figures and the failures on the way are in the note on the control current at eight times.

## The noise plan built

With the control path at eight times its current and area, the replica amplifier at four times and its half cell four times over, and the bias filtered near 2 kHz, the model bench gives the figures below in ps rms (model bench in the whole CI run on 69efe37, schematic block figures, model estimate). The first column is the whole CI run on 4660a06.

| source | typ, before | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C |
|---|---|---|---|---|
| bias | 73.91 | 0.47 | 0.44 | 0.48 |
| reference load | 16.87 | 4.88 | 5.42 | 4.32 |
| replica amplifier and half cell | 14.22 | 5.53 | 5.83 | 5.02 |
| pump | 10.77 | 2.91 | 3.09 | 2.68 |
| DAC | 10.52 | 2.10 | 2.19 | 1.90 |
| ring devices | 4.41 | 4.39 | 6.55 | 3.99 |
| bang-bang decisions | 2.53 | 1.02 | 1.12 | 0.95 |
| sub-LSB modulator | 0.97 | 1.08 | 1.00 | 1.10 |
| total | 78.75 | 9.43 | 11.09 | 8.54 |

The jitter row is met at typ_1p20V_27C, within the 10 ps stretch goal too. Because the sampler's sigma is the loop's own jitter, the bang-bang path's gain rose with the cut, and the worst peaking at half sigma went from 0.30 to 1.92 dB against 2 dB.
