# Bias: operating point stalled when cold

## Failure

With the lifted branch return, the oscillator bench at the slow corner and -40 C found no operating point at DAC code 192. Gmin stepping, source stepping and the transient operating point all failed, with singular-matrix warnings inside the bias's resistors. The DAC's operating-point deck needed source stepping, or the transient operating point, at 5 of 12 points (codes 128, typical, slow, fast and ss with bcs passives at -40, 27 and 125 C).

## Cause

The mirror gate pg was driven by a forced source while the amplifier's output current was read, with the loop cut open there. Below the operating point, where the mirror carries too much current, the lift resistor XRL passes the excess and raises na and nb with it. At the slow corner and -40 C both reach 0.86 to 0.94 V with pg at 0 V. That is beyond the pmos input pair's range, since its tail cannot rise above vdd. The pair and its load then cut off, and the only current that pulls pg back is leakage, 0.15 to 1 nA at pg from 0 to 0.12 V (0.7 nA at ss with bcs passives). The solver sees a node held by almost nothing, and every homotopy crossed that region. The bias before the lift returned 2 uA from the same state.

## Fix

Two stacked small NMOS, XMC1 and XMC2, run from vdd to pg with their gates on sb, the PTAT branch's diode node. In the overcurrent state sb stands far above pg, and with pg at 0 V they pull it back up with 3.7 to 22 uA over the points below. At the operating point they leak under 1 nA into pg. The lift, the kick and the amplifier and mirror devices are unchanged.

## Results

Schematic, ngspice, the bias and DAC with the ring, taps and their loads, or the DAC's operating-point deck.

| check | points | result |
|---|---|---|
| restoring current below the operating point, loop cut at pg | tt, ss and ff at -40, 27 and 125 C, ss bcs -40 C, ff wcs -40 C, ff 1.14 V bcs 125 C | one crossing at each, at least 80 nA below it, against 0.7 nA before at ss, bcs and -40 C |
| operating point, fixed-code deck with and without KLU, DAC deck | tt, ss, ff, ff 1.14 V bcs, ss bcs, ff wcs at -40, 27 and 125 C, codes 0, 128, 192 and 255 | all 216 converge by dynamic gmin stepping, 1.1 to 7.0 s each |
| control current at code 128 against the bias before | the DAC deck at tt, ss, ff and ss bcs, each at -40, 27 and 125 C | within 0.006% at the typical corner, 0.112% at worst (ss, bcs, 125 C) |
| start-up from rst_n release | 11 points | base current 0.00 to 0.01 uA in reset and settled within 1 to 2 us of release |

The fixed-code drift (band 4, code 128) is 2.53% at the typical corner, 1.56% slow, 4.40% fast, 4.55% at ff, 1.14 V and bcs, 2.87% at ss with bcs passives and 1.54% at ff with wcs passives. The fast corner gives 4.40% with the bias before this change as well, so those two misses come from the ring as it now stands, not from the bias.
