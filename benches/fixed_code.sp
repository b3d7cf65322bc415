* ---------------------------------------------------------------------------
* fixed_code.sp: ring frequency at one band and code
* ---------------------------------------------------------------------------
* Run from a folder holding header.spice (benches/lib/header.py, which sets
* .temp and vdd) and cells.spice (the ip/ cells), e.g. ngspice -b fixed_code.sp.
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells.spice

* ---------------------------------------------------------------- settings
.param band2=1 band1=0 band0=0
.param code7=1 code6=0 code5=0 code4=0 code3=0 code2=0 code1=0 code0=0

* ---------------------------------------------------------------- supply and static inputs
VDD    vdd        0 {vdd}
Vrst   rst_drive  0 {vdd}
Rrst   rst_n      rst_drive 1k
Vb2    band2_d    0 {band2*vdd}
Rb2    band2      band2_d 1k
Vb1    band1_d    0 {band1*vdd}
Rb1    band1      band1_d 1k
Vb0    band0_d    0 {band0*vdd}
Rb0    band0      band0_d 1k
Vc7    code7_d    0 {code7*vdd}
Rc7    code7      code7_d 1k
Vc6    code6_d    0 {code6*vdd}
Rc6    code6      code6_d 1k
Vc5    code5_d    0 {code5*vdd}
Rc5    code5      code5_d 1k
Vc4    code4_d    0 {code4*vdd}
Rc4    code4      code4_d 1k
Vc3    code3_d    0 {code3*vdd}
Rc3    code3      code3_d 1k
Vc2    code2_d    0 {code2*vdd}
Rc2    code2      code2_d 1k
Vc1    code1_d    0 {code1*vdd}
Rc1    code1      code1_d 1k
Vc0    code0_d    0 {code0*vdd}
Rc0    code0      code0_d 1k
Vsub   sub_d      0 0
Rsub   sub        sub_d 1k

* ---------------------------------------------------------------- control current
Xbias  vdd 0 rst_n ibias bias
Xidac  vdd 0 ibias code7 code6 code5 code4 code3 code2 code1 code0
+      sub sub sub sub sub sub sub sub sink idac
Vctl   ictl sink 0                                           $ ammeter for the control current
XWib   ibias 0 cparasitic c=15f

* ---------------------------------------------------------------- oscillator and taps
Xvco   vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xtaps  vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps

* ---------------------------------------------------------------- next stages and routes
XMPU   pump_d ictl   vdd vdd sg13_lv_pmos w=18.2857u l=0.26u ng=4  $ pump copy's gate on ictl
XMPD   pump_d pump_d 0   0   sg13_lv_nmos w=2u l=4u m=8               $ its diode load
XWictl ictl   0 cparasitic c=25f
XLlead lead_l  lead vdd 0 sg13g2_inv_1                       $ detector and divider inputs
XLmain main_l  main vdd 0 sg13g2_inv_1
XLspn  spine_l main vdd 0 sg13g2_inv_1
XLlag  lag_l   lag  vdd 0 sg13g2_inv_1
XLcnt  cnt_l   cnt  vdd 0 sg13g2_inv_4                       $ divider's first stage
XWlead lead 0 cparasitic c=12f
XWmain main 0 cparasitic c=15f
XWlag  lag  0 cparasitic c=12f
XWcnt  cnt  0 cparasitic c=12f

* The operating point of a balanced ring is a stable solution, so a short
* current pulse out of p0 sets it off.
Ikick  p0 0 PWL(0 0 0.1n 300u 0.2n 300u 0.3n 0)

* The operating point is taken with the bias filter's bypass closed, and the
* run ends long before the bypass lets go.
.ic v(xbias.settle)=0

.options method=trap
.tran 40p 44n 0 40p

* ---------------------------------------------------------------- measurements
.meas tran t_first  when v(main)='vdd/2' rise=4
.meas tran t_last   when v(main)='vdd/2' rise=14
.meas tran f_mhz    param='10/(t_last-t_first)/1e6'
.meas tran i_supply avg i(VDD) from=8n to=40n
.meas tran i_ctl    avg i(Vctl) from=8n to=40n
.end
