nevlock model bench: ring device noise at one bias point of the cycle
* ---------------------------------------------------------------------------
* ring_noise.sp: device noise into p0 at one bias point
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and point
* Run from a folder holding corner.inc (the corner's header, the kit's
* standard cells and the blocks) and point.inc, for example
* .param band=4 ictl_set=95u v0=0.9 v1=0.9 v2=0.9 v3=0.9 v4=0.9
* +       v5=0.9 v6=0.9 v7=0.9 v8=0.9 v9=0.9
* v0 to v9 are the ring phases at one instant of the free-running cycle,
* from isf.sp. .noise solves its own operating point, so sources through
* noiseless resistors hold the phases there. The same resistors take a share
* of every noise current, and the test source itest sees the same share, so
* the input-referred noise is the devices' current into p0.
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

* ---------------------------------------------------------------- bias point
Vhold0 h0 0 {v0}
Rhold0 p0 h0 100 noisy=0   $ holds the phase, small against the node
Vhold1 h1 0 {v1}
Rhold1 p1 h1 100 noisy=0   $ holds the phase, small against the node
Vhold2 h2 0 {v2}
Rhold2 p2 h2 100 noisy=0   $ holds the phase, small against the node
Vhold3 h3 0 {v3}
Rhold3 p3 h3 100 noisy=0   $ holds the phase, small against the node
Vhold4 h4 0 {v4}
Rhold4 p4 h4 100 noisy=0   $ holds the phase, small against the node
Vhold5 h5 0 {v5}
Rhold5 p5 h5 100 noisy=0   $ holds the phase, small against the node
Vhold6 h6 0 {v6}
Rhold6 p6 h6 100 noisy=0   $ holds the phase, small against the node
Vhold7 h7 0 {v7}
Rhold7 p7 h7 100 noisy=0   $ holds the phase, small against the node
Vhold8 h8 0 {v8}
Rhold8 p8 h8 100 noisy=0   $ holds the phase, small against the node
Vhold9 h9 0 {v9}
Rhold9 p9 h9 100 noisy=0   $ holds the phase, small against the node
Itest 0 p0 dc 0 ac 1

.noise v(p0) itest dec 10 1k 1G 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
setplot noise1
wrdata noise_point.txt all
.endc
.end
