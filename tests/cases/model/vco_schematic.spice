* vco in the schematic's form: named devices and subcircuit instances
.subckt vco vdd vss ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
XMR   ictl ictl vdd  vdd sg13_lv_pmos w=128u l=0.26u ng=28  $ reference load
XCR1  ictl vdd  cap_cmim w=38u l=38u
XR1 rep   vdd  rtail vss sg13_lv_nmos w=32u   l=0.13u ng=8
XR4 rep   ictl vdd   vdd sg13_lv_pmos w=96u   l=0.26u ng=16
XR7 rtail vbn  vss   vss sg13_lv_nmos w=160u  l=0.5u  ng=40
XA1 amid  rep   atail vdd sg13_lv_pmos w=64u l=1u   ng=16
XA2 vbn   ictl  atail vdd sg13_lv_pmos w=64u l=1u   ng=16
XA4 vbn   amid  vss   vss sg13_lv_nmos w=16u l=2u   ng=4
XA5 atail ictl  vdd   vdd sg13_lv_pmos w=16u l=0.26u ng=4
XS0 vdd vss ictl vbn p9 p4 p0 p5 vco_stage
XD1 t1 band2 band1 band0 vdd vss sg13g2_nor3_1
XB0 p0 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
.ends vco
