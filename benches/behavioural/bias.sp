* ---------------------------------------------------------------------------
* bias.sp: behavioural 20 uA reference current
* ---------------------------------------------------------------------------

.subckt bias vdd vss rst_n ibias

* The current is on whatever rst_n does, which the contract allows.
* Compliance rolls it off when ibias comes within 0.2 V of vdd.
Bout vdd ibias I=20e-6*min(1, max(v(vdd,ibias), 0)/0.2)

.ends bias
