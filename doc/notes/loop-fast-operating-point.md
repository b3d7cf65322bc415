# Loop: the whole top finds no operating point at the fast corner

## Failure

At fast_1p26V_m40C the loop bench's transistor free run, the whole transistor top at the fit's code 157.375 with the reference held back, found no operating point. Dynamic and true gmin stepping failed, source stepping failed on a singular matrix at a noise node of the divider's retimer (xpll.xdivider.xrt.xrm.xm6), and ngspice fell back to its transient operating point, which had not finished after 25 CPU-minutes. The bench therefore gave no figures at that corner (signoff sim, schematic, netlist with the DAC's vgd chain hung from vdd).

## Cause

Not found yet. The last CI run, before the DAC's change, solved the same deck at code 158.250 by source stepping after both gmin steppings had failed, so the operating point was already on the edge there. The settling deck at the same corner and netlist converged by dynamic gmin stepping. A hand run of the failing deck with 40 gmin and 40 source steps failed both homotopies on a singular matrix at a ring node, and its transient operating point then stopped on a too-small time step at the bias's resistor.

## Fix

None here. The divider timing deck avoids the same trouble by starting from its initial conditions with `uic`, which the whole top cannot do without a long start of its bias and DAC. The options to try are node sets for the divider's retimers and the ring taken from the settling deck's operating point, or a start from rst_n low.

## After the DAC's carry repair

In the whole CI run on 0848aee, with the carry-repaired DAC, both whole-top decks at fast_1p26V_m40C (the free run at its preset and the transistor run) found their operating points by dynamic gmin stepping, and the bench gave every figure there. A hand operating point of the failing deck above, with only the DAC swapped for the repaired one, took source stepping's failure and ngspice's transient operating point, and finished in about 70 s. Nothing in the bench was changed for this, so the margin is not known; node sets from the settling deck remain the fix to try if the operating point fails again.

## After the DAC's third carry cut and the divider's new clear

The operating point failed again. With the third carry cut, the fast corner's transistor run at code 154.875 failed gmin, source and transient stepping and its transient operating point had not finished after 19 CPU-minutes, while its free run at code 156.125 converged by dynamic gmin stepping. With the divider's new clear added, the free run at the fit's code failed too, and so did the N = 12 power run at the typical corner.

Hand runs of the operating point alone (20 ps of transient, schematic) separated the ring's initial conditions from the rest.

| deck | ring start | result |
|---|---|---|
| fast free run | p0 and p5 at vdd - 0.15 and vdd - 0.45 V | gmin, source and transient stepping failed |
| fast free run | the same, 50 gmin and 50 source steps | failed |
| fast free run | the same, rshunt 1e10 | source stepping, 53 s |
| fast free run | p0 and p5 at vdd - 0.2 and vdd - 0.4 V | failed |
| fast free run | no initial conditions | source stepping, 48 s |
| slow free run | no initial conditions | source stepping, 48 s |
| typical free run | no initial conditions | dynamic gmin, 12 s |
| typical N = 12 power run | no initial conditions | source stepping, 49 s |

The forced ring nodes were what the homotopies could not get past. The whole top's decks now start without initial conditions, and a bench current source draws 50 uA from p0 into p5 for 0.25 ns at 0.2 ns, about 15 fC. In the fast free run the main tap then rose at 1.2 ns and ran at 500.09 MHz from 8.5 ns to the divider's first edge with full swing, and the deck took 2.5 CPU-minutes for its 18 ns (hand run, schematic).
