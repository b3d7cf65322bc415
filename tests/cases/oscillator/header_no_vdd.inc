* typ_1p20V_27C
.lib /models/cornerMOSlv.lib mos_tt
.temp 27
