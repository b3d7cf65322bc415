* ---------------------------------------------------------------------------
* taps.sp: ring phases to CMOS clocks, equal phase loads
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- converter front end
* Mirror-loaded pair and one inverter, out follows inp. Every converter has
* the same front end, so a phase sees the same load whether it is used or not.
.subckt taps_front vdd vss inp inn tbias out
XM1 x    inn   tail vss sg13_lv_nmos w=1u l=0.13u ng=1   $ small gate load on the ring
XM2 y    inp   tail vss sg13_lv_nmos w=1u l=0.13u ng=1   $ small gate load on the ring
XM3 x    x     vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ mirror, pole at x well above 1 GHz
XM4 y    x     vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ mirror, pole at x well above 1 GHz
XM5 tail tbias vss  vss sg13_lv_nmos w=2u l=1u    ng=1   $ 2x the bias diode, 20 uA

* y swings from near the tail up to vdd, so the inverter's threshold sits
* high to keep the duty cycle near half.
XM6 out  y     vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ weak pull-down, threshold near 0.7 V
XM7 out  y     vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 $ strong pull-up, threshold near 0.7 V
.ends taps_front

* ---------------------------------------------------------------- output driver
.subckt taps_drive vdd vss in out
XI2 mid  in  vdd vss sg13g2_inv_2                        $ taper 2 from the front end
XI3 out  mid vdd vss sg13g2_inv_4                        $ 30 fF loads move an edge by a few ps
.ends taps_drive

* ---------------------------------------------------------------- taps
.subckt taps vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt

* Tail bias
XRB   vdd   tbias vss rppd w=0.5u l=135u b=0              $ 70 kOhm, 10 uA into the diode
XMB   tbias tbias vss vss sg13_lv_nmos w=1u l=1u ng=1      $ bias diode, long L to match the tails

* Used converters
XFlead vdd vss p0 p5 tbias lead_front taps_front
XFmain vdd vss p2 p7 tbias main_front taps_front
XFlag  vdd vss p4 p9 tbias lag_front  taps_front
XFcnt  vdd vss p7 p2 tbias cnt_front  taps_front
XDlead vdd vss lead_front lead taps_drive
XDmain vdd vss main_front main taps_drive
XDlag  vdd vss lag_front  lag  taps_drive
XDcnt  vdd vss cnt_front  cnt  taps_drive

* Output loads
* main also drives the clock buffer, so lead and lag get a copy of its input
* to keep the three edges together.
XLlead lead_load lead vdd vss sg13g2_inv_1             $ size of the clock buffer's input
XLlag  lag_load  lag  vdd vss sg13g2_inv_1             $ size of the clock buffer's input

* Dummy converters
* Each phase drives one inp and one inn input.
XF5    vdd vss p5 p0 tbias dummy5 taps_front
XF9    vdd vss p9 p4 tbias dummy9 taps_front
XF1    vdd vss p1 p6 tbias dummy1 taps_front
XF6    vdd vss p6 p1 tbias dummy6 taps_front
XF3    vdd vss p3 p8 tbias dummy3 taps_front
XF8    vdd vss p8 p3 tbias dummy8 taps_front
.ends taps
