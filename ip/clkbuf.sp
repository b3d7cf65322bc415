* ---------------------------------------------------------------------------
* clkbuf.sp: tapered inverter chain into the clock spine
* ---------------------------------------------------------------------------
.subckt clkbuf vdd vss in spine

* ---------------------------------------------------------------- chain
* Four stages at a taper of about four keep the output in phase with in and
* load the taps output with under 5 fF.
XN1 a1    in vss vss sg13_lv_nmos w=0.6u l=0.13u          $ first stage, small input load
XP1 a1    in vdd vdd sg13_lv_pmos w=1.2u l=0.13u          $ pmos twice nmos for equal edges
XN2 a2    a1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2     $ taper 4
XP2 a2    a1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
XN3 a3    a2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4       $ taper 3.3
XP3 a3    a2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XN4 spine a3 vss vss sg13_lv_nmos w=24u l=0.13u ng=12     $ taper 3, drives 0.5 pF in under 100 ps
XP4 spine a3 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24

* ---------------------------------------------------------------- local wires
XWA2 a2 vss cparasitic c=3f                               $ stage to stage routing
XWA3 a3 vss cparasitic c=8f
.ends clkbuf
