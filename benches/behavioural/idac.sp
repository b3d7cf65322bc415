* ---------------------------------------------------------------------------
* idac.sp: behavioural control-current DAC with sub-LSB cells
* ---------------------------------------------------------------------------

.subckt idac vdd vss ibias code7 code6 code5 code4 code3 code2 code1 code0
+ sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 ictl

* ---------------------------------------------------------------- bias input
* Square-law input diode, 20 uA at 0.5 V. The output copies its law, so the
* mirror follows the ibias voltage as a transistor mirror does.
.param beta=8.9e-4 vth=0.35 soft=0.04
Bdiode base vss V=beta*pwr(soft*ln(1 + exp(min((v(ibias,vss) - vth)/soft, 40))) + max(v(ibias,vss) - vth - 40*soft, 0), 2)
Bin ibias vss I=v(base,vss)

* ---------------------------------------------------------------- code
.param lsb=0.30/256
* Inputs are read as levels, so a bit in transition weighs in proportionally.
Bcode code vss V=(128*v(code7,vss) + 64*v(code6,vss) + 32*v(code5,vss) + 16*v(code4,vss)
+ + 8*v(code3,vss) + 4*v(code2,vss) + 2*v(code1,vss) + v(code0,vss))/v(vdd,vss)
Bsub nsub vss V=(v(sub7,vss) + v(sub6,vss) + v(sub5,vss) + v(sub4,vss)
+ + v(sub3,vss) + v(sub2,vss) + v(sub1,vss) + v(sub0,vss))/v(vdd,vss)

* ---------------------------------------------------------------- output
* I_base is four times the bias input. Compliance rolls off below 0.1 V on ictl.
Bout ictl vss I=4*v(base,vss)*(1 + lsb*(v(code,vss) + v(nsub,vss)/8))*min(1, max(v(ictl,vss), 0)/0.1)

.ends idac
