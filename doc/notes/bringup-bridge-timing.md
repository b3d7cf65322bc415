# Bring-up: edge timing through event bridges

An analog-to-event bridge reports a threshold crossing at the first accepted time point after it, so each bridged edge is late by up to one time step. The first detector was built from event gates and took ref_t, div_lead and div_lag through a second pair of bridges, so each window edge carried two such errors before reaching the pump. The mixers are now products of the input levels, analog from the flop outputs to the pump and the sampler, so only the flop that makes each edge adds a bridge error, and the pulse widths are integrated exactly.

The same effect shows in the measurement. With a 2 ps step limit the div_main to ref_t offsets, both flop outputs, came out on a 2 ps grid once the loop had settled. The loop deck now runs with a 1 ps limit and also records the main tap against the reference pin, two analog edges whose crossings are interpolated.
