nevlock integral path logic in d_cosim with kit cells
* ---------------------------------------------------------------------------
* demo.sp: accumulator stepping and preset through d_cosim
* ---------------------------------------------------------------------------
.include hdr.inc
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap

* ---------------------------------------------------------------- supplies
vdd vdd 0 {vdd}
vss vss 0 0

* --------------------------------------------------------------- stimulus
* clk_logic rises at 10 ns + 20k ns and every control below changes on its
* falling edge. late and clk_logic come through two kit inverters each.
vclk  clk_source  0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
xclk1 clk_bar     clk_source  vdd vss sg13g2_inv_1   $ unit cells, as the reference buffer's output
xclk2 clk_logic   clk_bar     vdd vss sg13g2_inv_1

vlate late_source 0 pwl(0 {vdd}  200n {vdd}  200.05n 0  420n 0  420.05n {vdd}
+                       640n {vdd}  640.05n 0  1040n 0  1040.05n {vdd}
+                       1260n {vdd}  1260.05n 0  1340n 0  1340.05n {vdd})
xlate1 late_bar   late_source vdd vss sg13g2_inv_1   $ unit cells, as the sampler's output stage
xlate2 late       late_bar    vdd vss sg13g2_inv_1

* rst_n starts low, because Icarus starts every register unknown and only a
* reset held low at time zero clears it.
vrst   rst_n       0 pwl(0 0  40n 0  40.05n {vdd})
vgain1 gain1       0 pwl(0 {vdd}  120n {vdd}  120.05n 0  200n 0  200.05n {vdd}
+                        260n {vdd}  260.05n 0  420n 0  420.05n {vdd}  480n {vdd}  480.05n 0
+                        640n 0  640.05n {vdd}  700n {vdd}  700.05n 0  940n 0  940.05n {vdd}
+                        1420n {vdd}  1420.05n 0)
vgain0 gain0       0 pwl(0 {vdd}  120n {vdd}  120.05n 0  200n 0  200.05n {vdd}
+                        260n {vdd}  260.05n 0  420n 0  420.05n {vdd}  960n {vdd}  960.05n 0
+                        1040n 0  1040.05n {vdd}  1100n {vdd}  1100.05n 0
+                        1260n 0  1260.05n {vdd}  1420n {vdd}  1420.05n 0)
vload  preset_load 0 pwl(0 0  80n 0  80.05n {vdd}  100n {vdd}  100.05n 0
+                        420n 0  420.05n {vdd}  440n {vdd}  440.05n 0
+                        940n 0  940.05n {vdd}  960n {vdd}  960.05n 0
+                        1420n 0  1420.05n {vdd}  1500n {vdd}  1500.05n 0)

* ------------------------------------------------------------------ logic
* preset_value is tied to code 100.0 (18'h19000).
aadc [clk_logic rst_n late gain1 gain0 preset_load
+     vss vdd vdd vss vss vdd vss vss vss vss vss vss vss vss vss vss vss vss]
+    [d_clk_logic d_rst_n d_late d_gain1 d_gain0 d_preset_load
+     d_preset17 d_preset16 d_preset15 d_preset14 d_preset13 d_preset12
+     d_preset11 d_preset10 d_preset9 d_preset8 d_preset7 d_preset6
+     d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0] logic_in

* A single threshold keeps the bridge from passing an unknown state, which
* the logic would take as a second rising clock edge.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

acore [d_clk_logic d_rst_n d_late d_gain1 d_gain0 d_preset_load
+      d_preset17 d_preset16 d_preset15 d_preset14 d_preset13 d_preset12
+      d_preset11 d_preset10 d_preset9 d_preset8 d_preset7 d_preset6
+      d_preset5 d_preset4 d_preset3 d_preset2 d_preset1 d_preset0]
+     [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+      d_sub7 d_sub6 d_sub5 d_sub4 d_sub3 d_sub2 d_sub1 d_sub0] nevlock_logic

* delay stands for a kit flop's clock-to-output time
.model nevlock_logic d_cosim simulation="./nevlock_cosim.so" delay=150p

adac [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+     d_sub7 d_sub6 d_sub5 d_sub4 d_sub3 d_sub2 d_sub1 d_sub0]
+    [code7_dac code6_dac code5_dac code4_dac code3_dac code2_dac code1_dac code0_dac
+     sub7_dac sub6_dac sub5_dac sub4_dac sub3_dac sub2_dac sub1_dac sub0_dac] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* ---------------------------------------------------------------- outputs
.subckt output_buffer in out vdd vss
x1   mid in  vdd vss sg13g2_inv_1     $ unit drive, as a flop output
x2   out mid vdd vss sg13g2_inv_1
xw   out vss cparasitic c=2f          $ DAC cell gate and wire
.ends

xcode7 code7_dac code7 vdd vss output_buffer
xcode6 code6_dac code6 vdd vss output_buffer
xcode5 code5_dac code5 vdd vss output_buffer
xcode4 code4_dac code4 vdd vss output_buffer
xcode3 code3_dac code3 vdd vss output_buffer
xcode2 code2_dac code2 vdd vss output_buffer
xcode1 code1_dac code1 vdd vss output_buffer
xcode0 code0_dac code0 vdd vss output_buffer
xsub7  sub7_dac  sub7  vdd vss output_buffer
xsub6  sub6_dac  sub6  vdd vss output_buffer
xsub5  sub5_dac  sub5  vdd vss output_buffer
xsub4  sub4_dac  sub4  vdd vss output_buffer
xsub3  sub3_dac  sub3  vdd vss output_buffer
xsub2  sub2_dac  sub2  vdd vss output_buffer
xsub1  sub1_dac  sub1  vdd vss output_buffer
xsub0  sub0_dac  sub0  vdd vss output_buffer

* ---------------------------------------------------------------- control
.control
tran 1n 1540n
linearize
wrdata demo.txt v(clk_logic) v(late)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(sub7) v(sub6) v(sub5) v(sub4) v(sub3) v(sub2) v(sub1) v(sub0)
rusage time
.endc

.end
