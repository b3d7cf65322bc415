# Control node, replica and pump at eight times the control current

The control current runs at eight times its first value, about 600 to 920 µA at the typical corner. Every device that carries it in the ring and the pump grows by the same factor at the same current density, so ictl's voltage and the ring's stage currents stay as they were and each device's fractional flicker falls by about 9 dB. The replica path is scaled on its own, since its noise reaches every stage's tail through vbn.

## 1. Design

The reference load XMR is 128 by 0.26 µm, drawn as 28 fingers of 4.57 µm. It keeps the loads' length, because a longer load no longer tracks them over temperature (see the note on the control current's jitter, attempt 3). The pump's copy XMcopy is four of the same fingers, so it is exactly a seventh of the load. The control node carries nine 2.2 pF cap_cmim to vdd, which hold its pole near 50 MHz with the load's larger gm.

The replica half cell is drawn as four copies of the delay cell's half in parallel. Its load and tail noise reaches vbn as a current against the tails' gm, so the copies cut that share to a quarter. The replica amplifier runs at four times its first current (XA5 is an eighth of XMR), with a 64 by 1 µm pair and 16 by 2 µm loads at their first densities. A 1 pF cap_cmim on vbn (XCB) keeps the replica loop's crossover under the loads' mirror pole.

The stage tails XM7 are 40 by 0.5 µm, two and a half times their first width, and the replica's tail XR7 follows them. At 16 µm the tails ran out of drain voltage at the slow corner (section 3.4).

In the pump, the mirror XMmst, the unit sinks and the standing-sink sink XMsr are eight 2 by 4 µm devices for each first device. The dummy diode XMdum is 48 µm at the load's density. The return mirror XMrd and XMro is 57.6 by 0.6 µm, which is 11.5 times its first area at its first density, since it carries nearly all of the pump's flicker. The steering switches and both splitters are eight times as wide, so the switch voltages and edge rates stay as they were.

## 2. Figures

Every figure below comes from the schematic with estimated wire loads. The DAC was drawn for these runs at eight times its output, with the base mirror XMB1 at m=32 and the output mirror XNM at m=16, and the model bench's copy of the reference load in benches/model/dac.sp at 128 µm and 28 fingers. The model bench's DAC and bias figures therefore do not describe a design.

The model bench's jitter by source at typ_1p20V_27C is listed next, before (run on 28b591a, from the note on the model bench's CPU) and after (`signoff sim signoff/nevlock.toml model --corner typ_1p20V_27C`).

| source | before (ps) | after (ps) |
|---|---|---|
| reference load | 16.87 | 6.13 |
| replica amplifier and half cell | 14.22 | 6.09 |
| pump | 10.77 | 3.43 |
| ring devices | 4.41 | 4.68 |

The same run gave replica_dlnf_dvbn_per_v 5.349 and replica_dlnf_doffset_per_v -2.464, against 3.761 and -2.427 before, since the wider tails have more gm. Bandwidth, peaking, lock time and ramp headroom read 2.053 MHz, 0.315 dB, 14.65 µs and 38.97 LSB, against 2.103 MHz, 0.295 dB, 14.45 µs and 41.32 LSB before.

The oscillator bench's range at both temperature ends is given below (`signoff sim signoff/nevlock.toml oscillator --corner C -j 1`).

| corner | f_low at -40 / 125 C (MHz) | f_high at -40 / 125 C (MHz) | least overlap (%) |
|---|---|---|---|
| typ_1p20V_27C | 253.66 / 259.24 | 880.99 / 823.23 | 66.34 / 64.29 |
| slow_1p14V_125C | 207.63 / 212.51 | 776.90 / 726.95 | 61.40 / 59.38 |
| fast_1p26V_m40C | 315.83 / 318.58 | 1006.89 / 926.46 | 69.49 / 66.18 |

The pump bench's copy ratio reads 0.1415, 0.1365 and 0.1475 at the typical, slow and fast corners, against 0.1445, 0.1392 and 0.1510 before. The copy's fingers now match the load's, where the first copy was one 2.285 µm finger against four 4 µm fingers.

The ring's own supply pushing was read at band 4 with code 128's current held by a bench sink into ictl, from benches/model/ring.sp over ten periods after 20 ns, at the corner's supply and 50 mV either side. The table below gives it in % per 100 mV.

| corner | held current (µA) | after | first design at an eighth of the current |
|---|---|---|---|
| typ_1p20V_27C | 762.6 | -0.058 | 0.127 |
| slow_1p14V_125C | 651.1 | 0.220 | 0.832 |
| fast_1p26V_m40C | 879.4 | 0.011 | 0.047 |

Further figures at band 4 and code 128, from hand runs of the blocks, are listed below.

| figure | before | after |
|---|---|---|
| control node's pole, typ / slow / fast (MHz) | 45.3 / 33.4 / 59.1 | 51.2 / 36.7 / 69.2 |
| gm of XMR and XMcopy at typ (mS) | 0.862 and 0.126 | 6.878 and 0.985 |
| replica node above ictl, every corner end (mV) | 3 to 5 | 0.5 to 1.9 |
| peaking of vbn's response to a current into the replica node, every corner end (dB) | 0 | 0 |
| vco supply current at typ, oscillating (mA) | 1.747 | 3.332 |
| pump supply current at typ, idle (mA) | 0.138 | 1.082 |

The vco's supply current includes the seven eighths of I_ctl that flow through XMR, 0.667 mA after the change.

## 3. Failures on the way

### 3.1 Replica pair at 2 µm length

The replica amplifier's pair was first drawn at 32 by 2 µm, sixteen times its area at the same W/L. The oscillator bench's start run at slow_1p14V_125C and -40 °C then stopped in its operating point with reset asserted ("Transient op failed, timestep too small", `signoff sim signoff/nevlock.toml oscillator --corner slow_1p14V_125C`, schematic). In reset no current reaches ictl, and every replica node sits at a level that only leakage sets. Hand runs of the same deck with the amplifier at its first current found a solution with the pair at 8 by 0.5 µm and at 16 by 1 µm, and none at 20 by 1.25, 24 by 1.2, 24 by 1.5, 32 by 1, 32 by 2, 40 by 2.5 or 64 by 1 µm. The pair is now 64 by 1 µm at four times the current, which finds a solution at both temperature ends of every corner.

### 3.2 Replica path's white noise

With the pair at 16 by 1 µm and the amplifier at its first current, the model bench put the replica path at 10.35 ps (`signoff sim signoff/nevlock.toml model --corner typ_1p20V_27C`, schematic), where the device noise at vbn had fallen to a quarter at 10 kHz. From 300 kHz up the amplifier's white noise set vbn at about 2.3e-16 V²/Hz and had hardly moved, and the loop suppresses the ring's noise only up to its bandwidth near 2 MHz. A tail device twice as wide cut that floor by only a quarter, because the pair's Vsg left XA5 near triode. The amplifier now runs at four times its current with the pair four times as wide, and the white floor at vbn fell to 6.2e-17 V²/Hz. The larger loads' gates then left 1.6 dB of peaking in vbn at fast and 125 °C, which XCB removes.

The replica path still stands at 6.09 ps against its 5 ps share. At 10 kHz the half cell gives about 70% of its noise, and four more copies would cost about 1 mA of supply current.

### 3.3 Start run at slow and 125 °C

With XMB1 at eight times its gate area, ibias reached 0.22 V about 100 ns after reset release at slow_1p14V_125C and 125 °C, against 40 ns before, and the ring's first rising edge of main came near 98 to 146 ns instead of 86 ns. The bench's start run needs 3 rising edges in its last 25 ns. It counted 2 with three of the intermediate designs (`signoff sim signoff/nevlock.toml oscillator --corner slow_1p14V_125C -j 1`, schematic) and 3 with the final one. The first design also counts exactly 3 there, so the check has no margin at this point. The ring itself starts as soon as the control current flows, and a DAC at eight times its current must bring its base current up at least as fast as the first one did.

### 3.4 Ring's own supply pushing at slow

With 16 µm tails the ring moved 0.820% per 100 mV at slow_1p14V_125C with its current held, against the 0.3% it should take of the 0.5% budget. The first design moved 0.832% at the same point, so the scaling did not cause it. At 1.09 V the tail node sat at 0.20 V in the ring's operating point, against a saturation voltage of 0.28 V, so the tail current rose with the supply. Tails of 32, 40 and 48 µm gave 0.332, 0.220 and 0.154% at slow, while the ring devices' share in the model bench rose from 4.49 to 4.68 ps at 40 µm and 5.17 ps at 48 µm. At 40 µm the band table moved up by about 2%, and the ramp headroom fell from 43.31 to 38.97 LSB.

The wider tails cost some temperature tracking. The fixed-code spread from -40 to 125 °C at band 4 and code 128 (`.venv/bin/python benches/drift.py --point P`, schematic, with the DAC at eight times its output) is listed below. The bench's pump copy is still 2 µm, which makes its ictl about 12% denser than the chip's at eight times the current.

| point | first design | 16 µm tails | 40 µm tails |
|---|---|---|---|
| typ | 2.25% | 2.15% | 2.49% |
| slow | 1.60% | 1.47% | 2.14% |
| fast | 3.97% | 3.90% | 4.34% |

The first design's figures come from the datasheet. The DAC's temperature ramp covers the difference, and the bias's temperature slope can be fitted again against the new ring.

### 3.5 Reference load's share

Eight times the reference load's area takes its share from 16.87 to 6.13 ps, above its 5 ps share. A further cut needs more area at the same length and density, which means more control current.

## 4. Bench copies of the reference load

Several benches stand in for the ring's reference load or the pump's copy, and their copies followed the load to 128 µm and the copy to 18.29 µm in four fingers, so that their figures hold: benches/model/dac.sp (whose first-size XMR put vctl at 0.33 V and the pump's share at 0.38, so the lock-time run stopped), the oscillator bench's XMPUMP, benches/fixed_code.sp, benches/vco_freerun.sp, benches/idac_start.sp, benches/idac_carry.sp, benches/idac_step.py, benches/detector.sp, benches/detector_duty.sp and benches/detector_check.py. The drift figures in section 3.4 were taken before the pump copy in benches/fixed_code.sp followed.
