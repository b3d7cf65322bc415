* slow_1p14V_125C
.lib /models/cornerMOSlv.lib mos_ss
.temp 125
.param vdd = 1.14
