# Model bench: a ring session of one point

The loop bench's phase-step prediction reads two ring points at the transistor run's band, the first from the model bench's rough guess and the second from a guess scaled off the first, so each runs in a session of its own. A session of one point failed with "Error: indexing a scalar (bands)" and no reading.

The cause is ngspice's `compose NAME values 4`, which makes a one-value list a scalar that ring.sp's `bands[k]` cannot index. The same failure would have hit the model bench itself whenever a retry at a longer stretch held a single point, or a share of the points between its workers came out as one.

The model bench's ring session now pads a lone point with a copy that stops after three time steps and drops that copy's reading. A test checks the padded list and the single reading returned. The loop bench reads its two points through the model bench's own ring_points, with its retries, instead of a session of the point written twice.
