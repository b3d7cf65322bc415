* ---------------------------------------------------------------------------
* vco_freerun.sp: free-running ring drift and off-plate levels
* ---------------------------------------------------------------------------
* Run from a folder holding header.spice (the corner), stdcells.spice (an
* .include of the kit's standard cells) and cells.spice (ip/vco.sp and
* ip/taps.sp), for example through `make freerun CORNER=...`.

.include header.spice
.include stdcells.spice
.include cells.spice

* ---------------------------------------------------------------- supply and band
* Band 4 leaves cells 1 to 4 off in every phase.
VDD    vdd      0 {vdd}
Vband2 band2_dr 0 {vdd}
Vband1 band1_dr 0 0
Vband0 band0_dr 0 0
Rband2 band2 band2_dr 1k
Rband1 band1 band1_dr 1k
Rband0 band0 band0_dr 1k

* ---------------------------------------------------------------- control current
* Constant mid-code current through a kit mirror, so any drift is the ring's.
ICTL  vdd  cmir 760u
XMCA  cmir cmir 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=8
XMCB  ictl cmir 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=8
XWictl ictl 0 cparasitic c=25f

* ---------------------------------------------------------------- ring, taps and loads
Xvco  vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps
XMPUMP  pump_d ictl   vdd vdd sg13_lv_pmos w=18.2857u l=0.26u ng=4
XMPUMPD pump_d pump_d 0   0   sg13_lv_nmos w=2u l=4u m=8
XLlead  lead_l  lead vdd 0 sg13g2_inv_1
XLmain  main_l  main vdd 0 sg13g2_inv_1
XLspine spine_l main vdd 0 sg13g2_inv_1
XLlag   lag_l   lag  vdd 0 sg13g2_inv_1
XLcnt   cnt_l   cnt  vdd 0 sg13g2_inv_4
XWlead lead 0 cparasitic c=12f
XWmain main 0 cparasitic c=15f
XWlag  lag  0 cparasitic c=12f
XWcnt  cnt  0 cparasitic c=12f

* ---------------------------------------------------------------- start
* A 0.1 ns current pulse out of p0 sets the ring off from its operating point.
IKICK p0 0 PWL(0 0 0.1n 300u 0.2n 300u 0.3n 0)

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 40p 1u 0 40p
let half = v(vdd)[0] / 2
let ring = v(p2) - v(p7)

* 160 periods early and late, timed on the differential phase behind main
* (p2 against p7), whose smooth zero crossing interpolates between time
* steps far better than main's sharp edges do.
meas tran early_a when ring=0 rise=1   td=100n
meas tran early_b when ring=0 rise=161 td=100n
meas tran late_a  when ring=0 rise=1   td=560n
meas tran late_b  when ring=0 rise=161 td=560n
meas tran main_a  when v(main)=$&half rise=1   td=560n
meas tran main_b  when v(main)=$&half rise=161 td=560n

* off plates of the p0 bank over the last 100 ns
meas tran plate1 avg v(xvco.xb0.b1) from=900n to=1u
meas tran plate2 avg v(xvco.xb0.b2) from=900n to=1u
meas tran plate3 avg v(xvco.xb0.b3) from=900n to=1u
meas tran plate4 avg v(xvco.xb0.b4) from=900n to=1u
meas tran supply avg v(vdd)         from=900n to=1u

let period_early = (early_b - early_a) / 160
let period_late  = (late_b - late_a) / 160
let f_mhz        = 1e-6 / period_late
let f_main_mhz   = 160e-6 / (main_b - main_a)
let drift_ppm    = 1e6 * (period_early / period_late - 1)
echo "f_mhz = $&f_mhz"
echo "f_main_mhz = $&f_main_mhz"
echo "drift_ppm = $&drift_ppm"
let p1 = 1e3 * (supply - plate1)
let p2 = 1e3 * (supply - plate2)
let p3 = 1e3 * (supply - plate3)
let p4 = 1e3 * (supply - plate4)
echo "plate1_below_vdd_mv = $&p1"
echo "plate2_below_vdd_mv = $&p2"
echo "plate3_below_vdd_mv = $&p3"
echo "plate4_below_vdd_mv = $&p4"
.endc
.end
