# Integrated jitter: control-current flicker

The model bench's first run at the typical corner (schematic blocks before the DAC was widened) estimated 62.3 ps rms from 10 kHz to 25 MHz against the 15 ps limit. By source the estimate was 55.1 ps from the bias, 20.8 ps from the ring's reference load and replica amplifier, 12.1 ps from the pump, 10.7 ps from the DAC, 12.0 ps from the ring's own devices through their ISF, and under 1 ps each from the sub-LSB modulator and the bang-bang decisions.

The cause is flicker noise of the control current. Any fractional noise of the base current reaches the ring's frequency scaled by the slope s (0.75 here), and the proportional loop, at 1.7 MHz, suppresses it only as f/f_bw below its bandwidth. The bias's flicker numerator at the control node was 9.2e-16 A², that is 0.30 nA/√Hz at 10 kHz on 95 µA, and it alone gives about 50 ps. At 10 kHz the largest parts come from the bias amplifier's input pair (XMI1 and XMI2, 4 µm² each, 0.14 nA/√Hz each at the control node), then the mirror XMPB, the ring's reference load XMR and the amplifier's loads. Nothing filters the ibias line between the bias and the DAC's mirrors.

The fix lies in the bias and the DAC, not in the model: a large-area input pair and mirror in the bias, and an RC filter of rppd and cap_cmim on the mirror gate that feeds the base current and the DAC cells, with its corner well below 10 kHz. The ring's own 12 ps also exceeds its 6 ps share, so the loads' flicker needs the longer devices the plan asks for. The jitter row stays unmet until then.

After the ring's bank gained its hold devices, the DAC was widened and the bias got its new temperature slope, the estimate was 64.9, 72.7 and 52.7 ps at the typical, slow and fast corners. At the typical corner the bias gave 59.1 ps, the reference load and replica 20.7 ps, the pump 12.1 ps, the DAC 10.9 ps and the ring's own devices 4.7 ps.
