# Loop: no operating point with the fitted ring

With the new pump and detector, the settling deck found no operating point. Dynamic and true gmin stepping and source stepping all failed, and the transient operating point stopped on a singular matrix at the bias block's PTAT node, which the self-biased loop leaves almost floating in its zero-current state. A shunt of 1 TOhm on every node (`rshunt=1e12`, 1 pA per volt) lets gmin stepping finish, and the start-up circuit still sets the current. The shunt is far below any current that the loop's blocks carry.
