# Loop: the ring's start from initial conditions at the fast corner

The ring no longer carries a start-up cap, so the loop bench's whole-top decks start it from initial conditions on p0 and p5, as the ring and divider decks already did. With p0 held at vdd and p5 at vdd − 0.3 V, the whole top's operating point at fast_1p26V_m40C failed gmin and source stepping, fell back to the transient operating point, and then met a singular matrix at stage 1's input device and began again. The run restarted its operating point 16 times in 19 minutes without reaching the transient. A held p0 at the top rail leaves stage 0's load near cut-off, which is the likely cause; it was not examined further.

Fix: the initial conditions sit inside the swing, p0 at vdd − 0.15 V and p5 at vdd − 0.45 V. A 6 ns run of the whole top at fast_1p26V_m40C then solved its operating point by gmin stepping and the ring ran from its first nanosecond (main rising at 1.78, 3.67 and 5.58 ns). A run of the whole top at typ_1p20V_27C with the start-up cap removed from the netlist, started from the earlier initial conditions, also ran from its first nanosecond, with lead and lag 355 and 351 ps either side of main at 566 MHz.

After the divider's output buffers and the reference flop's clock load were added, the divider-timing deck (ring, taps, divider, detector, sampler, refbuf and spine at a fixed control current) found no operating point at fast_1p26V_m40C: gmin, source and transient stepping failed in turn, with singular-matrix warnings in the detector's window flops, and the run was still in its transient operating point after 30 minutes. Initial conditions inside the swing, noopiter and a 1 TOhm shunt on every node did not help. The deck now starts its transient from its initial conditions alone (uic). Every node settles within a few nanoseconds, long before the divider's release at 10 ns, and the run reached 48 ns within two minutes at fast_1p26V_m40C.
