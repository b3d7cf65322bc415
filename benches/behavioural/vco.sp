* ---------------------------------------------------------------------------
* vco.sp: behavioural ring with current-controlled phase
* ---------------------------------------------------------------------------

.subckt vco vdd vss ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9

* ---------------------------------------------------------------- control node
* Square-law fit of the kit's 16/0.26 um diode at typical (60 to 140 uA within
* 1%), with a soft threshold. The kit device itself costs most of the run time.
.param beta=2.03e-3 vth=0.357 soft=0.04
Bload load vss V=beta*pwr(soft*ln(1 + exp(min((v(vdd,ictl) - vth)/soft, 40))) + max(v(vdd,ictl) - vth - 40*soft, 0), 2)
Bdiode vdd ictl I=v(load,vss)
XCpole ictl vdd cap_cmim w=42u l=42u                              $ 2.65 pF, pole 50 MHz at gm 0.86 mS
XWictl ictl vss cparasitic c=10f

* ---------------------------------------------------------------- frequency
* f = f_mid * 1.13^(band - 4) * (I / I_mid)^0.8, band 4 at 92 uA gives 500 MHz.
* The node load carries the diode current, 1 V per ampere.
.param f_mid=500e6 i_mid=92e-6 slope=0.8 band_step=1.13
Bband band vss V=4*u(v(band2,vss)-0.5*v(vdd,vss)) + 2*u(v(band1,vss)-0.5*v(vdd,vss)) + u(v(band0,vss)-0.5*v(vdd,vss))
Bfreq freq vss V=1e-9*f_mid*pwr(band_step, v(band,vss)-4)*pwr(max(v(load,vss), 1e-9)/i_mid, slope)

* ---------------------------------------------------------------- phase
* Phase in cycles on a 1 nF integrator fed with 1 nA per Hz. The source is held
* off at the operating point so the phase starts at zero.
Bphase vss phase I=(time > 0 ? v(freq,vss) : 0)
Cphase phase vss 1n
Rphase phase vss 1e18

* ---------------------------------------------------------------- outputs
* Sinusoidal phases swinging from vdd down to ictl, as the symmetric loads do.
.param pi2=6.283185307179586
Bp0 p0 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.0)))
Bp1 p1 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.1)))
Bp2 p2 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.2)))
Bp3 p3 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.3)))
Bp4 p4 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.4)))
Bp5 p5 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.5)))
Bp6 p6 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.6)))
Bp7 p7 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.7)))
Bp8 p8 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.8)))
Bp9 p9 vss V=v(vdd,vss) - 0.5*v(vdd,ictl)*(1 - sin(pi2*(v(phase,vss) - 0.9)))

.ends vco
