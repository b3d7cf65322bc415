nevlock model bench: DAC line steps at the ring's control node
* ---------------------------------------------------------------------------
* dac_step.sp: each DAC line stepped alone at the control node
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and schedule
* Run from a folder holding corner.inc and point.inc, for example
* .param hold=80n lead=150n start=300n
* From code 127, the eight sub-LSB cells rise and fall together, code0 to
* code4 each fall and rise alone, and then each unary line is stepped at its
* own carry, 127 to 128, 63 to 64 and 31 to 32, and back. Each change is held
* for hold, and the jumps between carries for lead.
.include corner.inc
.include point.inc
.param edge = 50p
.param e0   = {start}           $ sub cells rise
.param e1   = {e0+hold}         $ sub cells fall
.param e2   = {e1+hold}         $ code0 falls
.param e3   = {e2+hold}         $ code0 rises
.param e4   = {e3+hold}         $ code1 falls
.param e5   = {e4+hold}         $ code1 rises
.param e6   = {e5+hold}         $ code2 falls
.param e7   = {e6+hold}         $ code2 rises
.param e8   = {e7+hold}         $ code3 falls
.param e9   = {e8+hold}         $ code3 rises
.param e10  = {e9+hold}         $ code4 falls
.param e11  = {e10+hold}        $ code4 rises
.param e12  = {e11+hold}        $ carry 127 to 128
.param e13  = {e12+hold}        $ carry 128 to 127
.param e14  = {e13+hold}        $ jump to 63
.param e15  = {e14+lead}        $ carry 63 to 64
.param e16  = {e15+hold}        $ carry 64 to 63
.param e17  = {e16+hold}        $ jump to 31
.param e18  = {e17+lead}        $ carry 31 to 32
.param e19  = {e18+hold}        $ carry 32 to 31
.param stop = {e19+hold}        $ end

* ---------------------------------------------------------------- supply and lines
Vdd vdd 0 {vdd}
Vrst rst_drive 0 {vdd}
Rrst rst_n rst_drive 1k   $ register output
Vcode0 code0_drive 0 PWL(0 {vdd} {e2} {vdd} {e2+edge} 0 {e3} 0 {e3+edge} {vdd} {e12} {vdd} {e12+edge} 0 {e13} 0 {e13+edge} {vdd} {e15} {vdd} {e15+edge} 0 {e16} 0 {e16+edge} {vdd} {e18} {vdd} {e18+edge} 0 {e19} 0 {e19+edge} {vdd})
Vcode1 code1_drive 0 PWL(0 {vdd} {e4} {vdd} {e4+edge} 0 {e5} 0 {e5+edge} {vdd} {e12} {vdd} {e12+edge} 0 {e13} 0 {e13+edge} {vdd} {e15} {vdd} {e15+edge} 0 {e16} 0 {e16+edge} {vdd} {e18} {vdd} {e18+edge} 0 {e19} 0 {e19+edge} {vdd})
Vcode2 code2_drive 0 PWL(0 {vdd} {e6} {vdd} {e6+edge} 0 {e7} 0 {e7+edge} {vdd} {e12} {vdd} {e12+edge} 0 {e13} 0 {e13+edge} {vdd} {e15} {vdd} {e15+edge} 0 {e16} 0 {e16+edge} {vdd} {e18} {vdd} {e18+edge} 0 {e19} 0 {e19+edge} {vdd})
Vcode3 code3_drive 0 PWL(0 {vdd} {e8} {vdd} {e8+edge} 0 {e9} 0 {e9+edge} {vdd} {e12} {vdd} {e12+edge} 0 {e13} 0 {e13+edge} {vdd} {e15} {vdd} {e15+edge} 0 {e16} 0 {e16+edge} {vdd} {e18} {vdd} {e18+edge} 0 {e19} 0 {e19+edge} {vdd})
Vcode4 code4_drive 0 PWL(0 {vdd} {e10} {vdd} {e10+edge} 0 {e11} 0 {e11+edge} {vdd} {e12} {vdd} {e12+edge} 0 {e13} 0 {e13+edge} {vdd} {e15} {vdd} {e15+edge} 0 {e16} 0 {e16+edge} {vdd} {e18} {vdd} {e18+edge} 0 {e19} 0 {e19+edge} {vdd})
Vcode5 code5_drive 0 PWL(0 {vdd} {e12} {vdd} {e12+edge} 0 {e13} 0 {e13+edge} {vdd} {e15} {vdd} {e15+edge} 0 {e16} 0 {e16+edge} {vdd} {e17} {vdd} {e17+edge} 0 {e18} 0 {e18+edge} {vdd} {e19} {vdd} {e19+edge} 0)
Vcode6 code6_drive 0 PWL(0 {vdd} {e12} {vdd} {e12+edge} 0 {e13} 0 {e13+edge} {vdd} {e14} {vdd} {e14+edge} 0 {e15} 0 {e15+edge} {vdd} {e16} {vdd} {e16+edge} 0)
Vcode7 code7_drive 0 PWL(0 0 {e12} 0 {e12+edge} {vdd} {e13} {vdd} {e13+edge} 0)
Vsub sub_drive 0 PWL(0 0 {e0} 0 {e0+edge} {vdd} {e1} {vdd} {e1+edge} 0)
Rcode0 code0 code0_drive 1k   $ register outputs
Rcode1 code1 code1_drive 1k
Rcode2 code2 code2_drive 1k
Rcode3 code3 code3_drive 1k
Rcode4 code4 code4_drive 1k
Rcode5 code5 code5_drive 1k
Rcode6 code6 code6_drive 1k
Rcode7 code7 code7_drive 1k
Rsub   sub   sub_drive   125   $ eight register outputs in parallel

* ---------------------------------------------------------------- bias and DAC
Xbias vdd 0 rst_n ibias bias
Xidac vdd 0 ibias code7 code6 code5 code4 code3 code2 code1 code0
+ sub sub sub sub sub sub sub sub ictl idac
XWibias ibias 0 cparasitic c=15f   $ route from bias to idac

* ---------------------------------------------------------------- the ring's control node
* The ring copies the current of its reference diode, so that current is the
* one read. The ring's oscillation is left out, since the control node's
* nine caps hold its swing to millivolts.
Vring vdd vref 0                                                  $ ammeter
XMR   ictl ictl vref vdd sg13_lv_pmos w=128u l=0.26u ng=28        $ copy of the reference load
XCR1  ictl vdd cap_cmim w=38u l=38u                               $ the ring's nine 2.2 pF caps
XCR2  ictl vdd cap_cmim w=38u l=38u
XCR3  ictl vdd cap_cmim w=38u l=38u
XCR4  ictl vdd cap_cmim w=38u l=38u
XCR5  ictl vdd cap_cmim w=38u l=38u
XCR6  ictl vdd cap_cmim w=38u l=38u
XCR7  ictl vdd cap_cmim w=38u l=38u
XCR8  ictl vdd cap_cmim w=38u l=38u
XCR9  ictl vdd cap_cmim w=38u l=38u
XML   vdd ictl vdd vdd sg13_lv_pmos w=336u l=0.26u ng=56           $ gates of ten stage loads and the replica's
XMA   vdd ictl vdd vdd sg13_lv_pmos w=64u l=1u ng=16               $ gate of the replica amplifier's input
XMT   vdd ictl vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4             $ gate of its tail
Vlow low 0 0
Xpump vdd 0 low low low ictl pump
XWictl ictl 0 cparasitic c=25f   $ control route to ring and pump

.options method=trap
.tran 20p {stop} 0 1n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dac_step.txt i(vring)
.endc
.end
