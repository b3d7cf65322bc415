* ---------------------------------------------------------------------------
* carry_codes.spice: code sequence of idac_carry.sp
* ---------------------------------------------------------------------------
* Written by benches/idac_step.py (carry_sources); do not edit by hand.
Vc7 code7_d 0 PWL(0 {0*vdd} 680.000n {0*vdd} 680.050n {1*vdd} 740.000n {1*vdd} 740.050n {0*vdd} 800.000n {0*vdd} 800.050n {1*vdd})
Rc7 code7 code7_d 1k
Vc6 code6_d 0 PWL(0 {0*vdd} 280.000n {0*vdd} 280.050n {1*vdd} 340.000n {1*vdd} 340.050n {0*vdd} 400.000n {0*vdd} 400.050n {1*vdd} 680.000n {1*vdd} 680.050n {0*vdd} 740.000n {0*vdd} 740.050n {1*vdd} 800.000n {1*vdd} 800.050n {0*vdd} 1080.000n {0*vdd} 1080.050n {1*vdd} 1140.000n {1*vdd} 1140.050n {0*vdd} 1200.000n {0*vdd} 1200.050n {1*vdd})
Rc6 code6 code6_d 1k
Vc5 code5_d 0 PWL(0 {0*vdd} 80.000n {0*vdd} 80.050n {1*vdd} 140.000n {1*vdd} 140.050n {0*vdd} 200.000n {0*vdd} 200.050n {1*vdd} 280.000n {1*vdd} 280.050n {0*vdd} 340.000n {0*vdd} 340.050n {1*vdd} 400.000n {1*vdd} 400.050n {0*vdd} 480.000n {0*vdd} 480.050n {1*vdd} 540.000n {1*vdd} 540.050n {0*vdd} 600.000n {0*vdd} 600.050n {1*vdd} 680.000n {1*vdd} 680.050n {0*vdd} 740.000n {0*vdd} 740.050n {1*vdd} 800.000n {1*vdd} 800.050n {0*vdd} 880.000n {0*vdd} 880.050n {1*vdd} 940.000n {1*vdd} 940.050n {0*vdd} 1000.000n {0*vdd} 1000.050n {1*vdd} 1080.000n {1*vdd} 1080.050n {0*vdd} 1140.000n {0*vdd} 1140.050n {1*vdd} 1200.000n {1*vdd} 1200.050n {0*vdd} 1280.000n {0*vdd} 1280.050n {1*vdd} 1340.000n {1*vdd} 1340.050n {0*vdd})
Rc5 code5 code5_d 1k
Vc4 code4_d 0 PWL(0 {1*vdd} 80.000n {1*vdd} 80.050n {0*vdd} 140.000n {0*vdd} 140.050n {1*vdd} 280.000n {1*vdd} 280.050n {0*vdd} 340.000n {0*vdd} 340.050n {1*vdd} 480.000n {1*vdd} 480.050n {0*vdd} 540.000n {0*vdd} 540.050n {1*vdd} 680.000n {1*vdd} 680.050n {0*vdd} 740.000n {0*vdd} 740.050n {1*vdd} 880.000n {1*vdd} 880.050n {0*vdd} 940.000n {0*vdd} 940.050n {1*vdd} 1080.000n {1*vdd} 1080.050n {0*vdd} 1140.000n {0*vdd} 1140.050n {1*vdd} 1280.000n {1*vdd} 1280.050n {0*vdd} 1340.000n {0*vdd} 1340.050n {1*vdd})
Rc4 code4 code4_d 1k
Vc3 code3_d 0 PWL(0 {1*vdd} 80.000n {1*vdd} 80.050n {0*vdd} 140.000n {0*vdd} 140.050n {1*vdd} 280.000n {1*vdd} 280.050n {0*vdd} 340.000n {0*vdd} 340.050n {1*vdd} 480.000n {1*vdd} 480.050n {0*vdd} 540.000n {0*vdd} 540.050n {1*vdd} 680.000n {1*vdd} 680.050n {0*vdd} 740.000n {0*vdd} 740.050n {1*vdd} 880.000n {1*vdd} 880.050n {0*vdd} 940.000n {0*vdd} 940.050n {1*vdd} 1080.000n {1*vdd} 1080.050n {0*vdd} 1140.000n {0*vdd} 1140.050n {1*vdd} 1280.000n {1*vdd} 1280.050n {0*vdd} 1340.000n {0*vdd} 1340.050n {1*vdd})
Rc3 code3 code3_d 1k
Vc2 code2_d 0 PWL(0 {1*vdd} 80.000n {1*vdd} 80.050n {0*vdd} 140.000n {0*vdd} 140.050n {1*vdd} 280.000n {1*vdd} 280.050n {0*vdd} 340.000n {0*vdd} 340.050n {1*vdd} 480.000n {1*vdd} 480.050n {0*vdd} 540.000n {0*vdd} 540.050n {1*vdd} 680.000n {1*vdd} 680.050n {0*vdd} 740.000n {0*vdd} 740.050n {1*vdd} 880.000n {1*vdd} 880.050n {0*vdd} 940.000n {0*vdd} 940.050n {1*vdd} 1080.000n {1*vdd} 1080.050n {0*vdd} 1140.000n {0*vdd} 1140.050n {1*vdd} 1280.000n {1*vdd} 1280.050n {0*vdd} 1340.000n {0*vdd} 1340.050n {1*vdd})
Rc2 code2 code2_d 1k
Vc1 code1_d 0 PWL(0 {1*vdd} 80.000n {1*vdd} 80.050n {0*vdd} 140.000n {0*vdd} 140.050n {1*vdd} 280.000n {1*vdd} 280.050n {0*vdd} 340.000n {0*vdd} 340.050n {1*vdd} 480.000n {1*vdd} 480.050n {0*vdd} 540.000n {0*vdd} 540.050n {1*vdd} 680.000n {1*vdd} 680.050n {0*vdd} 740.000n {0*vdd} 740.050n {1*vdd} 880.000n {1*vdd} 880.050n {0*vdd} 940.000n {0*vdd} 940.050n {1*vdd} 1080.000n {1*vdd} 1080.050n {0*vdd} 1140.000n {0*vdd} 1140.050n {1*vdd} 1280.000n {1*vdd} 1280.050n {0*vdd} 1340.000n {0*vdd} 1340.050n {1*vdd})
Rc1 code1 code1_d 1k
Vc0 code0_d 0 PWL(0 {1*vdd} 80.000n {1*vdd} 80.050n {0*vdd} 140.000n {0*vdd} 140.050n {1*vdd} 280.000n {1*vdd} 280.050n {0*vdd} 340.000n {0*vdd} 340.050n {1*vdd} 480.000n {1*vdd} 480.050n {0*vdd} 540.000n {0*vdd} 540.050n {1*vdd} 680.000n {1*vdd} 680.050n {0*vdd} 740.000n {0*vdd} 740.050n {1*vdd} 880.000n {1*vdd} 880.050n {0*vdd} 940.000n {0*vdd} 940.050n {1*vdd} 1080.000n {1*vdd} 1080.050n {0*vdd} 1140.000n {0*vdd} 1140.050n {1*vdd} 1280.000n {1*vdd} 1280.050n {0*vdd} 1340.000n {0*vdd} 1340.050n {1*vdd})
Rc0 code0 code0_d 1k
