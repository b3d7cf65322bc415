* typ_1p20V_27C
.temp 27
.param vdd=1.2V
