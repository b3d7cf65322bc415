# Logic flow: a pin beside the power ring left one routing marker

With the core at 20% utilisation, the pin placer put clk_logic on the left edge as a Metal3 pin at y = 362.4 um. The platform's grid joins every Metal1 rail to the TopMetal ring through a stack of vias, whose Metal3 pad at that row lay 0.34 um from the pin. Detailed routing reported one Metal Spacing marker between VDD and clk_logic after its fourth pass and still after its tenth, where the run was ended (a flow run on the settings before this change).

The stacks sit only where the horizontal Metal1 rails meet the ring on the left and right, so the pins are now kept to the top and bottom edges (PLACE_PINS_ARGS in flow/config.mk). The 58 pins fit on those two edges with room to spare, and the core went back to 30% utilisation, where the same routing converged in four passes.
