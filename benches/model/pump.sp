nevlock model bench: pump current in each state at the locked control voltage
* ---------------------------------------------------------------------------
* pump.sp: pump current by state at the control voltage
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and point
* Run from a folder holding corner.inc and point.inc, for example
* .param vctl=0.626
* vctl is the control node's voltage at mid-code, from dac.sp.
.include corner.inc
.include point.inc

* ---------------------------------------------------------------- supply and levels
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* ---------------------------------------------------------------- one pump per state
* The ring's control node is held at vctl, so each source reads what its pump
* takes from the node: idle, early pulse, late pulse, then the same three
* with the acquisition leg on.
Vidle   n_idle   0 {vctl}   $ the ring's control node at mid-code
Vearly  n_early  0 {vctl}
Vlate   n_late   0 {vctl}
Vaidle  n_aidle  0 {vctl}
Vaearly n_aearly 0 {vctl}
Valate  n_alate  0 {vctl}
Xidle   vdd 0 low  low  low  n_idle   pump
Xearly  vdd 0 high low  low  n_early  pump
Xlate   vdd 0 low  high low  n_late   pump
Xaidle  vdd 0 low  low  high n_aidle  pump
Xaearly vdd 0 high low  high n_aearly pump
Xalate  vdd 0 low  high high n_alate  pump

.control
op
let idle_a = -i(vidle)
let early_a = -i(vearly)
let late_a = -i(vlate)
let acq_idle_a = -i(vaidle)
let acq_early_a = -i(vaearly)
let acq_late_a = -i(valate)
print idle_a early_a late_a acq_idle_a acq_early_a acq_late_a
.endc
.end
