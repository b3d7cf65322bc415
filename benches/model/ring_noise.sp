nevlock model bench: ring device noise at one bias point of the cycle
* ---------------------------------------------------------------------------
* ring_noise.sp: device noise into p0 at one bias point
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and point
* Run from a folder holding corner.inc (the corner's header, the kit's
* standard cells and the blocks) and point.inc, which lists the bias
* points, for example
* .param band=4 ictl_set=95u
* .control
* compose hold0 values 0.90 0.62
* compose hold1 values 0.93 0.91
* .endc
* with one list for each of hold0 to hold9. They are the ring phases at
* instants of the free-running cycle, from isf.sp, and point k's spectra go
* to noise_point_k. .noise solves its own operating point, so sources through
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
Vhold0 h0 0 0
Rhold0 p0 h0 100 noisy=0   $ holds the phase, small against the node
Vhold1 h1 0 0
Rhold1 p1 h1 100 noisy=0   $ holds the phase, small against the node
Vhold2 h2 0 0
Rhold2 p2 h2 100 noisy=0   $ holds the phase, small against the node
Vhold3 h3 0 0
Rhold3 p3 h3 100 noisy=0   $ holds the phase, small against the node
Vhold4 h4 0 0
Rhold4 p4 h4 100 noisy=0   $ holds the phase, small against the node
Vhold5 h5 0 0
Rhold5 p5 h5 100 noisy=0   $ holds the phase, small against the node
Vhold6 h6 0 0
Rhold6 p6 h6 100 noisy=0   $ holds the phase, small against the node
Vhold7 h7 0 0
Rhold7 p7 h7 100 noisy=0   $ holds the phase, small against the node
Vhold8 h8 0 0
Rhold8 p8 h8 100 noisy=0   $ holds the phase, small against the node
Vhold9 h9 0 0
Rhold9 p9 h9 100 noisy=0   $ holds the phase, small against the node
Itest 0 p0 dc 0 ac 1

* ---------------------------------------------------------------- bias points
* Direct Newton fails on the held ring's operating point, so go straight
* to source stepping, which also serves the free ring in fewer iterations
* than gmin stepping.
.options noopiter gminsteps=0
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let k = 0
while k < length(hold0)
  let level = hold0[k]
  alter vhold0 dc = $&level
  let level = hold1[k]
  alter vhold1 dc = $&level
  let level = hold2[k]
  alter vhold2 dc = $&level
  let level = hold3[k]
  alter vhold3 dc = $&level
  let level = hold4[k]
  alter vhold4 dc = $&level
  let level = hold5[k]
  alter vhold5 dc = $&level
  let level = hold6[k]
  alter vhold6 dc = $&level
  let level = hold7[k]
  alter vhold7 dc = $&level
  let level = hold8[k]
  alter vhold8 dc = $&level
  let level = hold9[k]
  alter vhold9 dc = $&level
  noise v(p0) itest dec 10 1k 1G 1
  setplot noise1
  wrdata noise_point_$&k all
  destroy all
  let k = k + 1
end
.endc
.end
