nevlock model bench: ring frequency at one band and control current
* ---------------------------------------------------------------------------
* ring.sp: ring frequency at one band and control current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and point
* Run from a folder holding corner.inc (the corner's header, the kit's
* standard cells and the blocks) and point.inc, for example
* .param band=4 ictl_set=95u tstep=30p tstop=14n tmeas=4n periods=4
* ictl_set is the DAC's current at a code, from dac.sp with bias and idac.
* A bench sink holds it here, because bias and idac double the cost of a
* transient step and carry no signal at a fixed code.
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

.options method=trap klu
.tran {tstep} {tstop} 0 {tstep}

* ---------------------------------------------------------------- measurements
.meas tran t_first when v(main)={vdd/2} rise=1 from={tmeas}
.meas tran t_last  when v(main)={vdd/2} rise={periods+1} from={tmeas}
.meas tran freq_hz param='periods/(t_last - t_first)'
.meas tran ictl_a  avg i(vsense) from={tmeas} to={tstop}
.meas tran vctl_v  avg v(ictl)   from={tmeas} to={tstop}
.end
