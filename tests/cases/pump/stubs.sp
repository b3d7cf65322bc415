* ---------------------------------------------------------------------------
* stubs.sp: known-answer stand-ins for the pump bench's cells
* ---------------------------------------------------------------------------
* The DAC sinks 100 uA and the idle pump 30 uA from a 6 kOhm ring load, so
* ictl sits at 0.42 V. A pump sinks 8 uA less with e1 high and 12 uA more
* with e2 high, so the late and early ratios are 0.12 and 0.08. The DAC sinks
* its 100 uA only while the bias's settle node is held low, as the bench's
* operating point must hold it, and half of that with settle free.
.param vdd=1.2

.subckt cparasitic a b c=1f
C1 a b {c}
.ends cparasitic

.subckt bias vdd vss rst_n ibias
R1 vdd settle 1meg
C1 settle vss 1p
B1 ibias vss V = v(settle, vss) < 0.6 ? 1 : 0.5
.ends bias

.subckt idac vdd vss ibias c7 c6 c5 c4 c3 c2 c1 c0 s7 s6 s5 s4 s3 s2 s1 s0 out
B1 out vss I = 100u*v(ibias, vss)
.ends idac

.subckt pump vdd vss e1 e2 acq ictl
B1 ictl vss I=30u - 8u*v(e1, vss)/1.2 + 12u*v(e2, vss)/1.2
.ends pump

.subckt vco vdd vss ictl b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
R1 vdd ictl 6k
.ends vco

.subckt taps vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt
R1 main vss 1meg
R2 lead vss 1meg
R3 lag  vss 1meg
R4 cnt  vss 1meg
R5 p0   vss 1meg
R6 p5   vss 1meg
.ends taps
