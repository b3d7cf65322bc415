nevlock model bench: control-current noise into the ring's control node
* ---------------------------------------------------------------------------
* ctl_noise.sp: device noise into the control node
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and point
* Run from a folder holding corner.inc and point.inc, for example
* .param band=4 code=128
* The test source itest reads the noise as a current into ictl, which the
* ring's reference load turns into frequency like the DAC's own current.
* A second analysis reads each device's noise at vbn, the replica
* amplifier's output into every stage's tail.
.include corner.inc
.include point.inc

* ---------------------------------------------------------------- supply and static inputs
Vdd vdd 0 {vdd}
Vrst rst_drive 0 {vdd}
Rrst rst_n rst_drive 1k   $ register output
Vband2 band2_drive 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband1 band1_drive 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband0 band0_drive 0 {vdd*(band - 2*floor(band/2))}
Rband2 band2 band2_drive 1k   $ register output
Rband1 band1 band1_drive 1k   $ register output
Rband0 band0 band0_drive 1k   $ register output
Vcode7 code7_drive 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Vcode6 code6_drive 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vcode5 code5_drive 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vcode4 code4_drive 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode3 code3_drive 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode2 code2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode1 code1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode0 code0_drive 0 {vdd*(code - 2*floor(code/2))}
Rcode7 code7 code7_drive 1k   $ register output
Rcode6 code6 code6_drive 1k   $ register output
Rcode5 code5 code5_drive 1k   $ register output
Rcode4 code4 code4_drive 1k   $ register output
Rcode3 code3 code3_drive 1k   $ register output
Rcode2 code2 code2_drive 1k   $ register output
Rcode1 code1 code1_drive 1k   $ register output
Rcode0 code0 code0_drive 1k   $ register output
Vsub sub 0 0
Vlow low 0 0

* ---------------------------------------------------------------- bias, DAC and the control node's loads
Xbias vdd 0 rst_n ibias bias
Xidac vdd 0 ibias code7 code6 code5 code4 code3 code2 code1 code0
+ sub sub sub sub sub sub sub sub dac_out idac
XWibias ibias 0 cparasitic c=15f   $ route from bias to idac
Vsense ictl dac_out 0
Xvco vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xpump vdd 0 low low low ictl pump
XWictl ictl 0 cparasitic c=25f   $ control route to ring and pump

Itest 0 ictl dc 0 ac 1

.noise v(ictl) itest dec 10 1k 1G 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
setplot noise1
wrdata noise_point.txt all
destroy all
noise v(xvco.vbn) itest dec 10 1k 1G 1
setplot noise1
wrdata noise_vbn.txt all
.endc
.end
