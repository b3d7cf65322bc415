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
