* ---------------------------------------------------------------------------
* carry_codes.spice: code sequence of idac_carry.sp
* ---------------------------------------------------------------------------
* Written by benches/idac_step.py (carry_sources); do not edit by hand.
Vc7 code7_d 0 PWL(0 {0*vdd} 1160.000n {0*vdd} 1160.050n {1*vdd} 1220.000n {1*vdd} 1220.050n {0*vdd} 1280.000n {0*vdd} 1280.050n {1*vdd})
Rc7 code7 code7_d 1k
Vc6 code6_d 0 PWL(0 {0*vdd} 520.000n {0*vdd} 520.050n {1*vdd} 580.000n {1*vdd} 580.050n {0*vdd} 640.000n {0*vdd} 640.050n {1*vdd} 1160.000n {1*vdd} 1160.050n {0*vdd} 1220.000n {0*vdd} 1220.050n {1*vdd} 1280.000n {1*vdd} 1280.050n {0*vdd} 1800.000n {0*vdd} 1800.050n {1*vdd} 1860.000n {1*vdd} 1860.050n {0*vdd} 1920.000n {0*vdd} 1920.050n {1*vdd})
Rc6 code6 code6_d 1k
Vc5 code5_d 0 PWL(0 {0*vdd} 200.000n {0*vdd} 200.050n {1*vdd} 260.000n {1*vdd} 260.050n {0*vdd} 320.000n {0*vdd} 320.050n {1*vdd} 520.000n {1*vdd} 520.050n {0*vdd} 580.000n {0*vdd} 580.050n {1*vdd} 640.000n {1*vdd} 640.050n {0*vdd} 840.000n {0*vdd} 840.050n {1*vdd} 900.000n {1*vdd} 900.050n {0*vdd} 960.000n {0*vdd} 960.050n {1*vdd} 1160.000n {1*vdd} 1160.050n {0*vdd} 1220.000n {0*vdd} 1220.050n {1*vdd} 1280.000n {1*vdd} 1280.050n {0*vdd} 1480.000n {0*vdd} 1480.050n {1*vdd} 1540.000n {1*vdd} 1540.050n {0*vdd} 1600.000n {0*vdd} 1600.050n {1*vdd} 1800.000n {1*vdd} 1800.050n {0*vdd} 1860.000n {0*vdd} 1860.050n {1*vdd} 1920.000n {1*vdd} 1920.050n {0*vdd} 2120.000n {0*vdd} 2120.050n {1*vdd} 2180.000n {1*vdd} 2180.050n {0*vdd})
Rc5 code5 code5_d 1k
Vc4 code4_d 0 PWL(0 {1*vdd} 200.000n {1*vdd} 200.050n {0*vdd} 260.000n {0*vdd} 260.050n {1*vdd} 520.000n {1*vdd} 520.050n {0*vdd} 580.000n {0*vdd} 580.050n {1*vdd} 840.000n {1*vdd} 840.050n {0*vdd} 900.000n {0*vdd} 900.050n {1*vdd} 1160.000n {1*vdd} 1160.050n {0*vdd} 1220.000n {0*vdd} 1220.050n {1*vdd} 1480.000n {1*vdd} 1480.050n {0*vdd} 1540.000n {0*vdd} 1540.050n {1*vdd} 1800.000n {1*vdd} 1800.050n {0*vdd} 1860.000n {0*vdd} 1860.050n {1*vdd} 2120.000n {1*vdd} 2120.050n {0*vdd} 2180.000n {0*vdd} 2180.050n {1*vdd})
Rc4 code4 code4_d 1k
Vc3 code3_d 0 PWL(0 {1*vdd} 200.000n {1*vdd} 200.050n {0*vdd} 260.000n {0*vdd} 260.050n {1*vdd} 520.000n {1*vdd} 520.050n {0*vdd} 580.000n {0*vdd} 580.050n {1*vdd} 840.000n {1*vdd} 840.050n {0*vdd} 900.000n {0*vdd} 900.050n {1*vdd} 1160.000n {1*vdd} 1160.050n {0*vdd} 1220.000n {0*vdd} 1220.050n {1*vdd} 1480.000n {1*vdd} 1480.050n {0*vdd} 1540.000n {0*vdd} 1540.050n {1*vdd} 1800.000n {1*vdd} 1800.050n {0*vdd} 1860.000n {0*vdd} 1860.050n {1*vdd} 2120.000n {1*vdd} 2120.050n {0*vdd} 2180.000n {0*vdd} 2180.050n {1*vdd})
Rc3 code3 code3_d 1k
Vc2 code2_d 0 PWL(0 {1*vdd} 200.000n {1*vdd} 200.050n {0*vdd} 260.000n {0*vdd} 260.050n {1*vdd} 520.000n {1*vdd} 520.050n {0*vdd} 580.000n {0*vdd} 580.050n {1*vdd} 840.000n {1*vdd} 840.050n {0*vdd} 900.000n {0*vdd} 900.050n {1*vdd} 1160.000n {1*vdd} 1160.050n {0*vdd} 1220.000n {0*vdd} 1220.050n {1*vdd} 1480.000n {1*vdd} 1480.050n {0*vdd} 1540.000n {0*vdd} 1540.050n {1*vdd} 1800.000n {1*vdd} 1800.050n {0*vdd} 1860.000n {0*vdd} 1860.050n {1*vdd} 2120.000n {1*vdd} 2120.050n {0*vdd} 2180.000n {0*vdd} 2180.050n {1*vdd})
Rc2 code2 code2_d 1k
Vc1 code1_d 0 PWL(0 {1*vdd} 200.000n {1*vdd} 200.050n {0*vdd} 260.000n {0*vdd} 260.050n {1*vdd} 520.000n {1*vdd} 520.050n {0*vdd} 580.000n {0*vdd} 580.050n {1*vdd} 840.000n {1*vdd} 840.050n {0*vdd} 900.000n {0*vdd} 900.050n {1*vdd} 1160.000n {1*vdd} 1160.050n {0*vdd} 1220.000n {0*vdd} 1220.050n {1*vdd} 1480.000n {1*vdd} 1480.050n {0*vdd} 1540.000n {0*vdd} 1540.050n {1*vdd} 1800.000n {1*vdd} 1800.050n {0*vdd} 1860.000n {0*vdd} 1860.050n {1*vdd} 2120.000n {1*vdd} 2120.050n {0*vdd} 2180.000n {0*vdd} 2180.050n {1*vdd})
Rc1 code1 code1_d 1k
Vc0 code0_d 0 PWL(0 {1*vdd} 200.000n {1*vdd} 200.050n {0*vdd} 260.000n {0*vdd} 260.050n {1*vdd} 520.000n {1*vdd} 520.050n {0*vdd} 580.000n {0*vdd} 580.050n {1*vdd} 840.000n {1*vdd} 840.050n {0*vdd} 900.000n {0*vdd} 900.050n {1*vdd} 1160.000n {1*vdd} 1160.050n {0*vdd} 1220.000n {0*vdd} 1220.050n {1*vdd} 1480.000n {1*vdd} 1480.050n {0*vdd} 1540.000n {0*vdd} 1540.050n {1*vdd} 1800.000n {1*vdd} 1800.050n {0*vdd} 1860.000n {0*vdd} 1860.050n {1*vdd} 2120.000n {1*vdd} 2120.050n {0*vdd} 2180.000n {0*vdd} 2180.050n {1*vdd})
Rc0 code0 code0_d 1k
