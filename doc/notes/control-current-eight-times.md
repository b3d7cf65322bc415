# Control current at eight times, filtered bias line and supply rejection

The DAC now carries eight times its first-cut current, 596 to 922 µA over codes 0 to 255, with its base mirror, cells, pedestal, divider, steering switches and output mirror at eight times their area and the same lengths. The bias ends in a 40 µA thick-oxide diode whose gate reaches the DAC through a 4.4 MΩ rppd and cap_cmim low-pass near 2 kHz, outside the reference's own loop, and the port ibias now carries that filtered gate voltage. The control current no longer follows the supply. The bias amplifier has a second stage, every nmos mirror whose drain would follow vdd is cascoded, and the cells' reference diode carries a cascode of its own.

All figures are schematic runs with an eight-times copy of the ring's reference load on the control node (128 µm by 0.26 µm). The ring, fixed-code and model runs also had the ring's reference load, control capacitor and pump at eight times, which are not part of this change.

## 1. Operation

The bias's output mirror XMPO feeds the diode XMB0, cascoded by XKB0. XKB0's gate comes from a twin of the DAC's own cascode bias, so the diode's drain d0 sits on the mirrors' drain level at every corner and temperature, within 25 mV. This matters because the thick-oxide mirrors' current moves about 12% between 0.3 and 0.74 V of drain. XRF and XCF filter the diode's gate onto ibias. Only thick-oxide gates sit on ibias, so the leakage drop across XRF stays far below 0.5 mV.

In reset the transmission gate XSB and XSBN shorts XRF, and settle is held at vss. After release a weak copy of the mirror current charges XCS, and the bypass opens when settle crosses the inverter's threshold. XSB sits in an n-well of its own tied to dio, so no junction feeds ibias. A half-size dummy XSBD takes back XSBN's channel charge.

Every bench that needs an operating point with the bypass closed holds the node with `.ic v(xbias.settle)=0`, and the transient then releases it. The plain operating point, as .noise and .op find it, settles with the bypass open. Both agree at every point run (table 2.2).

## 2. Results

### 2.1 Control current and supply pushing

The control current at band 4 and code 128 and the ring's frequency were read by hand runs of the fixed-code deck at each corner's supply and 50 mV either side (`python benches/lib/header.py CORNER --vdd V`, through the bench's own `run_one`). The pushing is the change from the low to the high supply, in percent per 100 mV.

| corner | I_ctl (µA) | I_ctl pushing | ring (MHz) | ring pushing | ring pushing, first cut |
|---|---|---|---|---|---|
| typ_1p20V_27C | 760.64, 761.82, 762.66 | 0.265 | 497.13, 498.30, 498.89 | 0.354 | 4.78 |
| slow_1p14V_125C | 710.87, 712.36, 713.34 | 0.346 | 442.56, 445.70, 447.59 | 1.128 | 5.66 |
| fast_1p26V_m40C | 793.80, 794.67, 795.43 | 0.205 | 557.17, 557.63, 558.29 | 0.201 | 4.70 |

The control current was 5.9 to 6.9% per 100 mV before. The slow corner misses the ring's 0.5% bound. With an ideal 690.74 µA source in place of bias and DAC (a hand deck, not part of the IP), the ring alone moves 0.82% per 100 mV there and 0.125% at typ, so the rest of the slow figure lies in the ring, mostly between 1.09 and 1.14 V.

The control current at typ_1p20V_27C over codes 0, 128 and 255 is 596.1, 761.8 and 921.6 µA (DC operating points into the copy of the reference load).

### 2.2 Filter, bypass and power

The filter bench (`make bias-filter CORNER=... [TEMP=...]`, benches/bias_filter.sp) runs bias and DAC at code 128. It reads the operating point with the bypass open, the drop across XRF, the filter corner where XRF's own noise at the control node has halved, the time at which the bypass opens with settle held at vss at t = 0, and the current 4 µs in against the closed-bypass operating point. The supply currents exclude the control current. A run takes about 9 CPU-s.

| point | open (µA) | closed (µA) | drop (mV) | corner (Hz) | opens at (µs) | step after release (%) | bias (µA) | DAC (µA) |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 761.821 | 761.822 | 0.0001 | 1947 | 1.57 | +0.090 | 82.9 | 1362.7 |
| fast_1p26V_m40C, 125 C | 679.610 | 679.365 | -0.041 | 2310 | 1.69 | +0.097 | 74.0 | 1237.4 |
| slow_1p14V_125C | 712.360 | 712.453 | 0.016 | 1631 | 1.77 | +0.061 | 75.6 | 1266.9 |

The corner misses 2 kHz at fast and 125 C, where the passives are at their low end. Bias and DAC draw 1.446 mA at typ and code 128 besides the control current, 1.73 mW, and 2.65 mW with it, against 0.344 mW without it before. The power budget's 1.2 mW for bias and DAC assumed the DAC's own current stays near its first cut, which it no longer does, since the cells and the divider carry eight times their current.

### 2.3 Drift, start-up and carry steps

| run | before | after |
|---|---|---|
| `make drift POINT=typ`, spread (%) | 2.25 | 0.86 |
| `make drift POINT=slow`, spread (%) | 1.60 | 0.87 |
| `make drift POINT=fast`, spread (%) | 3.99 | 3.19 |
| `make idac-step`, typ, span (% of base) | 54.4 | 54.83 |
| `make idac-step`, typ, largest step at 1/64 LSB (LSB) | 0.0327, monotonic | 0.0380, monotonic |
| `make idac-start`, typ, short at 2 µs (%) | 0.08 | -0.09 |
| `make idac-start`, slow_1p14V_125C, short at 2 µs (%) | 0.82 | -0.17 |
| `make idac-start`, fast_1p26V_m40C, short at 2 µs (%) | -0.15 | -0.12 |
| `make idac-carries`, typ, worst error from 20 ns (LSB) | 0.36 | 0.39 (160 to 159) |
| `make idac-carries`, typ, worst overshoot (LSB) | 0.27 | 0.38 (63 to 64) |
| `make idac-carries`, typ, longest settling (ns) | 28.1 | 28.7 |

The before column of the drift rows was run on the previous sources and the first-cut ring, the after column with the eight-times ring. One microsecond after release the current is still 8.2, 30.1 and 1.0% short at typ, slow and fast, against 3.7, 13.3 and 1.6% before, since the 240 pF of part gates and the 200 pF on the cells' reference take that long to settle. Band search waits 2 µs. Each drift run takes 1.27 to 1.43 CPU-min, an idac-start run 0.17 CPU-min and the carry bench 0.68 to 0.78 CPU-min.

### 2.4 Jitter

The model bench at typ_1p20V_27C (`signoff sim signoff/nevlock.toml model --corner typ_1p20V_27C`, 3.91 CPU-min) gave the figures below, in ps rms. The control node's copy of the reference load in the model's DAC deck was at eight times for this run, as the ring was.

| source | first calibrated loop | this run |
|---|---|---|
| total | 78.8 | 20.79 |
| bias | 73.9 | 0.89 |
| DAC | 10.5 | 2.58 |
| pump | 10.8 | 3.69 |
| reference load | 16.9 | 6.80 |
| replica | 14.2 | 17.14 |
| ring | 4.4 | 8.20 |
| sigma-delta | | 0.92 |
| bang-bang | | 1.72 |

The detector gain in this run is 23.4 µA/rad and the proportional bandwidth 1.26 MHz, so the ring and replica sources see less suppression than before.

## 3. Failures on the way

- The thick-oxide mirrors with their drains near 0.3 V gave 12 to 15% less current than their diode at 0.74 V (DC operating point, typ). A cascode on the bias diode from a twin of the DAC's cascode bias now puts both drains on one level.
- With the pair loaded at pg, the reference's offset moved 2.2 mV per 100 mV of supply and its current 2.9% (bias alone, DC sweep, typ). A second stage into the diode XMPD cut the offset's movement to 0.1 mV. The first second stage held amp at vss in reset, and after release the reference stalled with na near 0.15 V for about 1.3 µs, since the kick could not pull pg against XMPD. amp is now held at 0.3 vdd in reset. With 0.2 pF at amp the loop rang at about 3 MHz after release; 0.5 pF with a 100 kΩ zero settles it.
- The branch mirrors and XMPO worked at 0.76 and 0.46 V of source-drain voltage, and XMPO's current gained 0.8% per 100 mV more than theirs. XRSA and XRSB match the two. At 30 kΩ the branch mirrors left saturation at slow_1p14V_125C and 1.09 V, and the output lost 1.5% per 100 mV there, so they are 25 kΩ.
- The first cascode bias took its current from the cells' reference. vcn and pref then formed a loop, and at slow and -40 C every operating point method failed, so ngspice fell back to its transient operating point, which left the filter node 47 mV under the diode (459.6 µA against 888.8 µA with the bypass closed). The cascode bias now takes its current from ibias, and every operating point converges.
- With the bypass pmos in the vdd well, its p+ junction fed XRF and left -1.10 mV at fast and 125 C with a 4 µm device and -0.26 mV with 1 µm. At 1 µm the bypass was too weak, and ibias lay 4 mV under dio at typ and 15 to 19 mV at the slow corner's ends when the bypass opened. The pmos now sits in a well on dio.
- The offset-free reference fell 13.5% from 27 to 125 C at typ against 10.5% before (bias alone, DC operating points), and the fixed-code drift at typ rose to 7.23%. XR1 went from 60 to 48 µm, which with the diode's cascode gives the drift of table 2.3.
- At eight times, the cells' reference node carries about 200 pF of gates, and the cascode gates about 72 pF. At slow and 125 C the current was 6.3% short 2 µs after release. The reference diode now runs at two cells, the cascode gate chain at 36 µA and the divider gate chain at 36 µA, and vcn is held up in reset.
- With the divider parts at their first-cut size, each carry kicked div and vgd by 58 mV and the carry error reached 2.4 LSB at typ. The parts are now 16 µm wide, which left 0.76 LSB and 1.09 LSB of overshoot. The route caps at 120 to 280 fF and vgd's cap at 0.1 or 5 pF did not bring it below 0.71 LSB. The unit-size decode and bit drivers were the rest, since they drive eight times the switch gates and route caps. At two and four times, with 160 fF route caps, the carry bench gives the figures below, in LSB (`signoff sim signoff/nevlock.toml idac_carries --corner C`).

| corner | error from 20 ns, before | error from 20 ns | worst step | overshoot, before | overshoot |
|---|---|---|---|---|---|
| typ_1p20V_27C | 0.36 | 0.39 | 160 to 159 | 0.27 | 0.38 |
| slow_1p14V_125C | 0.59 | 0.81 | 223 to 224 | 0.05 | 0.03 |
| fast_1p26V_m40C | 0.25 | 0.51 | 63 to 64 | 0.34 | 0.94 |

With 200 fF the errors were 0.42, 1.20 and 0.32 LSB and the overshoots 0.09, 0.05 and 0.49 LSB.
- Mirrors of 20 µm by 4 µm held the branch mirrors in saturation at slow, 125 C and 1.09 V, but the reference then settled late and the bypass opened with ibias 17 mV under the diode at slow and -40 C. They were not kept.

## 4. Open items

- The carry error is above its first-cut figure at every corner, most at slow (0.81 against 0.59 LSB), and the overshoot at fast is 0.94 LSB.
- The control current moves 0.21 to 0.35% per 100 mV against 0.2%, and the ring 1.13% at the slow corner, mostly its own.
- At slow, -40 C, 1.09 V and code 255 the control node sits at 0.424 V and the base cascode has 0.08 V across it.
- The capacitors grew: XCF is 130 by 130 µm, XCD 102 by 102 µm, and the filter resistor is 8.4 mm of 0.5 µm rppd.
