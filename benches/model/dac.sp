nevlock model bench: DAC current into the ring's control node at listed codes
* ---------------------------------------------------------------------------
* dac.sp: control current from bias and idac at listed codes
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and codes
* Run from a folder holding corner.inc and point.inc, which lists the codes,
* for example
* .control
* compose codes values 0 64 128 192 255
* .endc
.include corner.inc
.include point.inc

* ---------------------------------------------------------------- supply and static inputs
Vdd vdd 0 {vdd}
Vrst rst_drive 0 {vdd}
Rrst rst_n rst_drive 1k   $ register output
Vcode7 code7_drive 0 0
Vcode6 code6_drive 0 0
Vcode5 code5_drive 0 0
Vcode4 code4_drive 0 0
Vcode3 code3_drive 0 0
Vcode2 code2_drive 0 0
Vcode1 code1_drive 0 0
Vcode0 code0_drive 0 0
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
* The ring's only DC load on ictl is its reference load, so a copy of it
* stands in here. The whole ring's operating point, an unstable balance,
* failed to converge at the slow corner and -40 C.
XMR ictl ictl vdd vdd sg13_lv_pmos w=128u l=0.26u ng=28   $ copy of the ring's reference load
Xpump vdd 0 low low low ictl pump
XWictl ictl 0 cparasitic c=25f   $ control route to ring and pump

.csparam supply={vdd}

* ---------------------------------------------------------------- codes
* Every code gets its own run and its plot is dropped before the next. The
* operating point is taken with the bias filter's bypass closed (the .ic
* holds its timer in reset). For the hot table the run then lets the bypass
* open and the filter settle, so its last point carries the filter's
* leakage drop; the other tables stop at once.
.ic v(xbias.settle)=0

.control
let k = 0
while k < length(codes)
  let code = codes[k]
  let level7 = supply*(floor(code/128) - 2*floor(code/256))
  let level6 = supply*(floor(code/64) - 2*floor(code/128))
  let level5 = supply*(floor(code/32) - 2*floor(code/64))
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vcode7 dc = $&level7
  alter vcode6 dc = $&level6
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  tran $&tstep $&topen 0 $&tstep
  let last = length(time) - 1
  let closed = i(vsense)[0]
  let current = i(vsense)[last]
  let voltage = v(ictl)[last]
  echo "code $&code i_a = $&current v_v = $&voltage closed_a = $&closed"
  destroy all
  let k = k + 1
end
.endc
.end
