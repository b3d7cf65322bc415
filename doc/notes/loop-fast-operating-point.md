# Loop: the whole top finds no operating point at the fast corner

## Failure

At fast_1p26V_m40C the loop bench's transistor free run, the whole transistor top at the fit's code 157.375 with the reference held back, found no operating point. Dynamic and true gmin stepping failed, source stepping failed on a singular matrix at a noise node of the divider's retimer (xpll.xdivider.xrt.xrm.xm6), and ngspice fell back to its transient operating point, which had not finished after 25 CPU-minutes. The bench therefore gave no figures at that corner (signoff sim, schematic, netlist with the DAC's vgd chain hung from vdd).

## Cause

Not found yet. The last CI run, before the DAC's change, solved the same deck at code 158.250 by source stepping after both gmin steppings had failed, so the operating point was already on the edge there. The settling deck at the same corner and netlist converged by dynamic gmin stepping. A hand run of the failing deck with 40 gmin and 40 source steps failed both homotopies on a singular matrix at a ring node, and its transient operating point then stopped on a too-small time step at the bias's resistor.

## Fix

None here. The divider timing deck avoids the same trouble by starting from its initial conditions with `uic`, which the whole top cannot do without a long start of its bias and DAC. The options to try are node sets for the divider's retimers and the ring taken from the settling deck's operating point, or a start from rst_n low.

## After the DAC's carry repair

In the whole CI run on 0848aee, with the carry-repaired DAC, both whole-top decks at fast_1p26V_m40C (the free run at its preset and the transistor run) found their operating points by dynamic gmin stepping, and the bench gave every figure there. A hand operating point of the failing deck above, with only the DAC swapped for the repaired one, took source stepping's failure and ngspice's transient operating point, and finished in about 70 s. Nothing in the bench was changed for this, so the margin is not known; node sets from the settling deck remain the fix to try if the operating point fails again.

## With the DAC's third cut and the divider's new clear

With both changes the operating point failed again, at the transistor run's code and then at the free run's code at fast_1p26V_m40C and at the typical corner's N = 12 power run. Hand runs of the operating point alone showed the ring's initial conditions to be what the homotopies could not get past: without them the fast and slow free runs converged by source stepping in 48 s and the typical one by dynamic gmin in 12 s, and a 15 fC kick between p0 and p5 at 0.2 ns started the ring within 1.2 ns. The kick changed the free ring's early frequency, and with it the transistor run's preset, so neither change is in the released cells or bench (doc/notes/loop-model-agreement.md).

## Start from a running ring's state

The transistor run with a 250 ps step (commit 3e066ca) took the preset code 156.25 at fast_1p26V_m40C, where the whole top's operating point failed both gmin steppings and source stepping, and ngspice's transient operating point, which steps 100 ns at a time over 10 us by default, had not finished after 13 minutes. Hand runs of the operating point alone, on the decks the loop bench writes:

| initial conditions | fast_1p26V_m40C, codes 154 to 158 by 1/4 | typ_1p20V_27C, 125 to 131 by 1/2 | slow_1p14V_125C, 168 to 174 by 1/2 |
|---|---|---|---|
| p0 and p5 (the bench until then) | gmin failed at 8 of 17; 6 went on to the transient operating point | gmin failed at 4 of 4 tried, source stepping converged | not run |
| p0, p5, p1, p6, p2 and p7 | converged at 17 of 17 | transient operating point at 3 of 9 | gmin failed at 5 of 9, source stepping converged |
| the same with a 10 GOhm shunt | transient operating point at 2 of 17 | transient operating point at 2 of 9 | gmin failed at 3 of 9 |
| all ten phases at a running ring's state | dynamic gmin converged at 17 of 17 | 13 of 13 | 13 of 13 |

The running state is each phase's drop below vdd read at 5 ns of a free run at typ_1p20V_27C (band 4, code 128), scaled to no corner. With every phase set, the ring's nodes are fixed and the rest of the top solves as a plain bias network. More gmin or source steps, a finer gmin factor and a 10 ps pseudo-transient were tried on the failing decks and did not converge. The loop bench's three corners then found every whole-top operating point by dynamic gmin stepping (signoff sim loop on 76b2714).
