* ---------------------------------------------------------------------------
* pump.sp: behavioural proportional pump mirrored from ictl
* ---------------------------------------------------------------------------

.subckt pump vdd vss e1 e2 acq ictl

* ---------------------------------------------------------------- mirror
* One eighth of the diode law in vco.sp, so Ich is exactly I_ctl/8.
.param beta=2.03e-3 vth=0.357 soft=0.04
Bcopy copy vss V=beta/8*pwr(soft*ln(1 + exp(min((v(vdd,ictl) - vth)/soft, 40))) + max(v(vdd,ictl) - vth - 40*soft, 0), 2)

* ---------------------------------------------------------------- steering
* e2 adds Ich of sink and e1 removes it. acq adds the 2/8 legs to both.
Bout ictl vss I=v(copy,vss)*(1 + 2*v(acq,vss)/v(vdd,vss))*(v(e2,vss) - v(e1,vss))/v(vdd,vss)

.ends pump
