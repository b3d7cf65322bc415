* ---------------------------------------------------------------------------
* clkbuf.sp: behavioural spine driver and spine model
* ---------------------------------------------------------------------------

.subckt clkbuf vdd vss in spine

* ---------------------------------------------------------------- models
.model tobit   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model tounit  dac_bridge(out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)
.model chain   d_buffer(rise_delay=150e-12 fall_delay=150e-12)

* ---------------------------------------------------------------- driver
* Switched 40 ohm pull-up and pull-down, so the spine charge comes from vdd.
.param g_on=25e-3
Ain [in] [in_bit] tobit
Achain in_bit drive_bit chain
Adrive [drive_bit] [drive] tounit
Bup   vdd spine I=g_on*v(drive,vss)*v(vdd,spine)
Bdown spine vss I=g_on*(1 - v(drive,vss))*v(spine,vss)

* ---------------------------------------------------------------- spine
* Pi sections of 0.5 pF total. The port spine is the driver end.
XC0 spine vss cparasitic c=83f
XR1 spine spine1 Rparasitic r=20
XC1 spine1 vss cparasitic c=167f
XR2 spine1 spine2 Rparasitic r=20
XC2 spine2 vss cparasitic c=167f
XR3 spine2 spine3 Rparasitic r=20
XC3 spine3 vss cparasitic c=83f

.ends clkbuf
