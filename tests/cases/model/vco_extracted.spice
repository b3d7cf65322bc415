* vco, extracted: flat devices named in order, the schematic's net names kept
.subckt vco vdd vss ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9
X0 rep ictl vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.26u pre_layout=0
X1 vss vbn xs2_tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 vdd ictl ictl vdd sg13_lv_pmos ad=0.8683p pd=4.95u as=0.8683p ps=4.95u w=4.57u l=0.26u pre_layout=0
X3 vbn ictl atail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X4 p7 xb7_b6 cap_cmim l=2.9u w=2.9u
X6 ictl vdd cap_cmim l=38u w=38u
X7 p6 p0 xs1_tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X8 vdd band1 t7 vdd sg13_lv_pmos ad=0.2128p pd=1.5u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X9 t1 band0 xd1_net2 vdd sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2128p ps=1.5u w=1.12u l=0.13u pre_layout=0
X10 xb7_b1 t1 vss vss sg13_lv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u l=0.13u pre_layout=0
X11 xb2_b6 t6 vdd vdd sg13_hv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=3u pre_layout=0
X25 vss vbn rtail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X85 atail ictl vbn vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X90 amid amid vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X91 p4 ictl vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.26u pre_layout=0
C1 p0 vss 2.1f
.ends
