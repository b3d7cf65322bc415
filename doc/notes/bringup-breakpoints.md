# Bring-up: time step collapse at reference edges

The first behavioural loop stopped at the reference's first falling edge with "Timestep too small" and a time step of 2.5e-24 s. The event bridges of the digital models place analog breakpoints a few picoseconds after each crossing, and rounding left two of them a few yoctoseconds apart next to the reference source's own corner. The deck now sets `.options minbreak=1e-14`, which merges breakpoints closer than 10 fs, and the loop runs through every edge.
