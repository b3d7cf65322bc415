* ---------------------------------------------------------------------------
* ring.sp: extracted ring at band 7 and DAC code 255
* ---------------------------------------------------------------------------
* Run from a folder holding header.spice (the corner, with .param vdd),
* stdcells.spice (an .include of the kit's standard cells), schematics.spice
* (ip/bias.sp, ip/idac.sp and ip/taps.sp) and cells.spice (the ring's
* extracted netlist), for example through `make ring CORNER=...`.
* benches/ring.py does the same for the sign-off and reads ring.wave.

.include header.spice
.include stdcells.spice
.include schematics.spice
.include cells.spice

* ---------------------------------------------------------------- supply and inputs
* Every input through 1 k, as from a register's output. Band 7 switches every
* bank cell out, and code 255 with the sub-steps at zero is the DAC's top.
VDD    vdd      0 {vdd}
Vband2 band2_dr 0 {vdd}
Vband1 band1_dr 0 {vdd}
Vband0 band0_dr 0 {vdd}
Rband2 band2 band2_dr 1k
Rband1 band1 band1_dr 1k
Rband0 band0 band0_dr 1k
Vcode  code_dr  0 {vdd}
Rcode7 code7 code_dr 1k
Rcode6 code6 code_dr 1k
Rcode5 code5 code_dr 1k
Rcode4 code4 code_dr 1k
Rcode3 code3 code_dr 1k
Rcode2 code2 code_dr 1k
Rcode1 code1 code_dr 1k
Rcode0 code0 code_dr 1k
Vsub   sub_dr   0 0
Rsub7  sub7  sub_dr 1k
Rsub6  sub6  sub_dr 1k
Rsub5  sub5  sub_dr 1k
Rsub4  sub4  sub_dr 1k
Rsub3  sub3  sub_dr 1k
Rsub2  sub2  sub_dr 1k
Rsub1  sub1  sub_dr 1k
Rsub0  sub0  sub_dr 1k
VRST   rst_dr   0 {vdd}
Rrst_n rst_n rst_dr 1k

* ---------------------------------------------------------------- bias and DAC
Xbias  vdd 0 rst_n ibias bias
Xidac  vdd 0 ibias code7 code6 code5 code4 code3 code2 code1 code0
+ sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 ictl idac
XWibias ibias 0 cparasitic c=15f                                   $ route from the bias to the DAC
* The operating point is taken with the bias filter's bypass closed, and the
* run ends long before the bypass lets go.
.ic v(xbias.settle)=0

* ---------------------------------------------------------------- ring, taps and next stages
Xvco  vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps
XMPUMP  pump_d ictl   vdd vdd sg13_lv_pmos w=18.2857u l=0.26u ng=4   $ the pump's copy of the control current
XMPUMPD pump_d pump_d 0   0   sg13_lv_nmos w=2u l=4u m=8             $ the copy's diode load
XWictl  ictl 0 cparasitic c=25f                                      $ route from the DAC to the ring
XLlead  lead_l  lead vdd 0 sg13g2_inv_1                             $ the divider's lead input
XLmain  main_l  main vdd 0 sg13g2_inv_1                             $ the divider's main input
XLspine spine_l main vdd 0 sg13g2_inv_1                             $ the clock buffer's first stage
XLlag   lag_l   lag  vdd 0 sg13g2_inv_1                             $ the divider's lag input
XLcnt   cnt_l   cnt  vdd 0 sg13g2_inv_4                             $ the divider's counter clock
XWlead lead 0 cparasitic c=12f                                       $ route to the divider
XWmain main 0 cparasitic c=15f                                       $ route to the divider and clock buffer
XWlag  lag  0 cparasitic c=12f                                       $ route to the divider
XWcnt  cnt  0 cparasitic c=12f                                       $ route to the divider

* ---------------------------------------------------------------- start
* A 0.1 ns current pulse out of p0 sets the ring off from its operating point.
IKICK p0 0 PWL(0 0 0.1n 300u 0.2n 300u 0.3n 0)

* 20 ps is 50 steps a period at 1 GHz. The first 6 ns hold the start and the
* control node's settling, and the next 8 ns five or more periods.
.options method=trap klu noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 20p 14n 0 20p
wrdata ring.wave v(lead) v(main) v(lag) v(cnt)
.endc
.end
