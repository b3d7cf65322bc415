* ---------------------------------------------------------------------------
* stubs.sp: known-answer stand-ins for the pump bench's cells
* ---------------------------------------------------------------------------
* The DAC sinks 100 uA and the idle pump 30 uA from a 6 kOhm ring load, so
* ictl sits at 0.42 V. A pump sinks 8 uA less with e1 high and 12 uA more
* with e2 high, so the late and early ratios are 0.12 and 0.08.
.param vdd=1.2

.subckt cparasitic a b c=1f
C1 a b {c}
.ends cparasitic

.subckt bias vdd vss rst_n ibias
R1 ibias vss 10k
.ends bias

.subckt idac vdd vss ibias c7 c6 c5 c4 c3 c2 c1 c0 s7 s6 s5 s4 s3 s2 s1 s0 out
I1 out vss 100u
.ends idac

.subckt pump vdd vss e1 e2 acq ictl
B1 ictl vss I=30u - 8u*v(e1, vss)/1.2 + 12u*v(e2, vss)/1.2
.ends pump

.subckt vco vdd vss ictl b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
R1 vdd ictl 6k
.ends vco

.subckt taps vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt
R1 main vss 1meg
.ends taps
