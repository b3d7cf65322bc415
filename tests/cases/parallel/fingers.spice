* three fingers of one device, one drawn the other way round, an end finger and a cell of another gate
.subckt vco vdd vss ictl p0 p1
X3 vbn ictl atail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X85 vbn ictl atail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X142 atail ictl vbn vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X184 atail ictl vbn vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X7 p1 p0 xs1_tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X6 ictl vdd cap_cmim l=38u w=38u
C5 p0 vss 2.1f
.ends
