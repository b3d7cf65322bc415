* ---------------------------------------------------------------------------
* taps.sp: behavioural differential-to-CMOS tap comparators
* ---------------------------------------------------------------------------

.subckt taps vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt

* Comparator gain gives about 50 ps edges from a 0.57 V sine at 500 MHz.
.param width=0.04
Blead lead vss V=0.5*v(vdd,vss)*(1 + tanh(v(p0,p5)/width))
Bmain main vss V=0.5*v(vdd,vss)*(1 + tanh(v(p2,p7)/width))
Blag  lag  vss V=0.5*v(vdd,vss)*(1 + tanh(v(p4,p9)/width))
Bcnt  cnt  vss V=0.5*v(vdd,vss)*(1 + tanh(v(p7,p2)/width))

* ---------------------------------------------------------------- phase loads
* Equal load on every phase, as the transistor taps present.
Cp0 p0 vss 5f
Cp1 p1 vss 5f
Cp2 p2 vss 5f
Cp3 p3 vss 5f
Cp4 p4 vss 5f
Cp5 p5 vss 5f
Cp6 p6 vss 5f
Cp7 p7 vss 5f
Cp8 p8 vss 5f
Cp9 p9 vss 5f

.ends taps
