nevlock model bench: ring edges under a train of small charge kicks
* ---------------------------------------------------------------------------
* isf.sp: ring edges under small charge kicks
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and point
* Run from a folder holding corner.inc (the corner's header, the kit's
* standard cells and the blocks) and point.inc, for example
* .param band=4 ictl_set=95u tstep=25p tstop=100n kick_amp=100u
* +       kick_start=4n kick_width=10p kick_period=4.1n
* Each kick takes kick_amp for kick_width plus one 10 ps edge out of p0. The
* kick period is two ring periods and a fraction of one, so successive kicks
* step through the ring's cycle. A run with kick_amp=0 keeps the same time
* points and gives the unkicked edges.
.include corner.inc
.include point.inc

* ---------------------------------------------------------------- supply and band
Vdd vdd 0 {vdd}
Vband2 band2_drive 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband1 band1_drive 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband0 band0_drive 0 {vdd*(band - 2*floor(band/2))}
Rband2 band2 band2_drive 1k   $ register output
Rband1 band1 band1_drive 1k   $ register output
Rband0 band0 band0_drive 1k   $ register output
Vlow low 0 0

* ---------------------------------------------------------------- control current
Isink dac_out 0 {ictl_set}   $ the DAC's measured current at a code
Vsense ictl dac_out 0

* ---------------------------------------------------------------- oscillator, taps and pump
Xvco vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps
Xpump vdd 0 low low low ictl pump
XWictl ictl 0 cparasitic c=25f   $ control route to ring and pump

* ---------------------------------------------------------------- next stages and routes
XLmain spine_in main vdd 0 sg13g2_inv_1   $ clock buffer input
XLcnt cnt_load cnt vdd 0 sg13g2_inv_4   $ divider's first TSPC stage
XWlead lead 0 cparasitic c=12f   $ route to the divider's retimer
XWmain main 0 cparasitic c=15f   $ route to retimer and clock buffer
XWlag lag 0 cparasitic c=12f   $ route to the divider's retimer
XWcnt cnt 0 cparasitic c=12f   $ route to the divider's counter

* ---------------------------------------------------------------- start
* A short current pulse out of p0 sets the ring off without an .ic, which
* would double the operating point's iterations.
Ikick p0 0 PWL(0 0 0.1n 300u 0.2n 300u 0.3n 0)   $ 30 fC, sets the ring off

Ikicks p0 0 PULSE(0 {kick_amp} {kick_start} 10p 10p {kick_width} {kick_period})   $ 2 fC, a few % of a node's charge swing

.options method=trap
* Direct Newton fails on the ring's balanced operating point, and gmin
* stepping takes half again the iterations of source stepping, so go
* straight to source stepping.
.options noopiter gminsteps=0
.tran {tstep} {tstop} 0 {tstep}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata isf_wave.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9)
.endc
.end
