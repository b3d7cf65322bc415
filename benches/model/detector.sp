nevlock model bench: pump current against the reference's phase
* ---------------------------------------------------------------------------
* detector.sp: detector and pump at one reference phase
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and point
* Run from a folder holding corner.inc and point.inc, for example
* .param vctl=0.626 window=400p offset=100p tstop=23n
* window is T_vco/5, the spacing of div_lead and div_lag from main. A
* positive offset puts the reference edge that far ahead of the window's
* middle, as a late feedback clock does. The pump current is averaged over
* the first cycle from 2 ns, and the sampler's decision is read 3 ns after
* the window closes. A run for the decision alone may stop (tstop) soon
* after it, leaving the pump's average unread.
.include corner.inc
.include point.inc
.param period=20n middle=10n edge=50p

* ---------------------------------------------------------------- supply
Vdd vdd 0 {vdd}
Vlow low 0 0

* ---------------------------------------------------------------- clocks through kit drivers
* Each clock passes two kit inverters of the sizes that drive it in the IP,
* so the detector sees real edges.
Vlead_src lead_src 0 PULSE(0 {vdd} {middle - window - edge/2} {edge} {edge} {period/2 - edge} {period})
Vlag_src  lag_src  0 PULSE(0 {vdd} {middle + window - edge/2} {edge} {edge} {period/2 - edge} {period})
Vreft_src reft_src 0 PULSE(0 {vdd} {middle - offset - edge/2} {edge} {edge} {period/2 - edge} {period})
Vrefc_src refc_src 0 PULSE({vdd} 0 {middle - offset - edge/2} {edge} {edge} {period/2 - edge} {period})
Rlead lead_src lead_in 100   $ source impedance
Rlag  lag_src  lag_in  100   $ source impedance
Rreft reft_src reft_in 100   $ source impedance
Rrefc refc_src refc_in 100   $ source impedance
XIlead1 lead_mid  lead_in  vdd 0 sg13g2_inv_2      $ retimer output stage
XIlead2 div_lead  lead_mid vdd 0 sg13g2_inv_4      $ buffer into detector, sampler and route
XIlag1  lag_mid   lag_in   vdd 0 sg13g2_inv_2      $ same as div_lead
XIlag2  div_lag   lag_mid  vdd 0 sg13g2_inv_4      $ same as div_lead
XIreft1 reft_mid  reft_in  vdd 0 sg13g2_inv_2      $ same as div_lead
XIreft2 ref_t     reft_mid vdd 0 sg13g2_inv_4      $ same as div_lead
XIrefc1 refc_mid  refc_in  vdd 0 sg13g2_inv_2      $ same as div_lead
XIrefc2 ref_c     refc_mid vdd 0 sg13g2_inv_4      $ same as div_lead
XWlead div_lead 0 cparasitic c=15f   $ route to detector and sampler
XWlag  div_lag  0 cparasitic c=15f   $ route to detector and sampler
XWreft ref_t    0 cparasitic c=10f   $ route from the reference buffer
XWrefc ref_c    0 cparasitic c=10f   $ route from the reference buffer

* ---------------------------------------------------------------- detector, pump and sampler
* The control node is held at vctl, and vhold reads the pump's current.
Xdet  vdd 0 ref_t ref_c div_lead div_lag e1 e2 in_window detector
Xpump vdd 0 e1 e2 low ictl pump
Xsamp vdd 0 e1 e2 div_lag late sampler
XWe1  e1 0 cparasitic c=10f   $ route to pump and sampler
XWe2  e2 0 cparasitic c=10f   $ route to pump and sampler
Vhold ictl 0 {vctl}

.options method=trap
.tran 5p {tstop} 0 100p

* ---------------------------------------------------------------- measurements
.meas tran pump_a avg par('-i(vhold)') from=2n to={period + 2n}
.meas tran late_v find v(late) at={middle + window + 3n}
.end
