# Loop bench: the fitted ring's control capacitor

## Failure

The settling and acquisition runs replace the ring by a model fitted at the corner, with the ring's control node as a diode load and the control capacitor. The bench read that capacitor from the vco subcircuit as the first cap_cmim from ictl to vdd. Since the control path went to eight times its current, the ring has nine 2.2 pF capacitors there (about 20 pF, a pole near 50 MHz with the reference load's gm), so the fitted ring carried one ninth of the control capacitance and put the control node's pole near 450 MHz. Every settling and acquisition run since then simulated a control node faster than the ring's, while the transistor run and the model had the whole capacitor.

The drawn ring's extraction writes its capacitors with the length first (`X6 ictl vdd cap_cmim l=38u w=38u`), which the bench's pattern did not read at all, so the bench stopped with no control capacitor on the extracted netlist.

## Fix

The bench now reads every cap_cmim between ictl and vdd in the vco subcircuit, with either plate first and either size first, and the fitted ring carries each of them. Its tests read a schematic and an extracted vco and count the fitted ring's capacitors.

## Effect

The loop bench at typ_1p20V_27C on the extracted ring with the whole capacitor (`signoff sim signoff/nevlock.toml loop`, commit 0f85cc9) gave the figures below, beside the whole CI run on fd1ccea (schematic ring, one capacitor). The ring and the capacitor changed together, so the table does not part their effects.

| figure | fd1ccea, schematic, 2.2 pF | 0f85cc9, extracted, 19.8 pF |
|---|---|---|
| settling time (us) | 0.340 | 0.340 |
| spur, settling run (dBc) | -63.86 | -54.29 |
| share of the error removed a cycle, settling run / transistor run | 0.216 / 0.219 | 0.223 / 0.223 |
| acquisition residual (LSB) | 0.250 | 0.250 |
