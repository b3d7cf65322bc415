* ---------------------------------------------------------------------------
* refbuf.sp: reference receiver, reference flop and logic clock
* ---------------------------------------------------------------------------

.subckt refbuf vdd vss ref div_half ref_t ref_c clk_logic

* ---------------------------------------------------------------- receiver
* Schmitt inverter against a slow or noisy reference edge. At typical it trips
* at 0.72 V rising and 0.50 V falling.
XM1 rb  ref nx  vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ 2-stack pull-down
XM2 nx  ref vss vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ 2-stack pull-down
XM3 nx  rb  vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ feedback sets the upper trip
XM4 rb  ref px  vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ 2-stack pull-up
XM5 px  ref vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ 2-stack pull-up
XM6 px  rb  vss vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   $ feedback sets the lower trip
XM7 r1  rb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ sharpens the Schmitt edge
XM8 r1  rb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ 2x N for equal edges

* ---------------------------------------------------------------- reference flop
* The flop clock is driven by the same two kit inverters that drive lead,
* main and lag in the taps, so the edge the flop sees matches the retimers.
XI1 r2   r1 vdd vss sg13g2_inv_2
XI2 rclk r2 vdd vss sg13g2_inv_4
XF  vdd vss vdd rclk div_half rq rqb dffr

* rclk carries the load of a retimer clock (a second flop, the route and the
* clock buffer's input on main), so its edge and the flop's clock-to-output
* delay match the retimers'.
XFd vdd vss vss rclk vdd rd rdb dffr
XI3 rclk_load rclk vdd vss sg13g2_inv_1
XW3 rclk vss cparasitic c=15f                       $ as the main route

* Output buffers, as on the retimers
XBt vdd vss rq  ref_t dffr_buf
XBc vdd vss rqb ref_c dffr_buf
XW1 rq  vss cparasitic c=2f                         $ flop to buffer, local
XW2 rqb vss cparasitic c=2f                         $ flop to buffer, local

* ---------------------------------------------------------------- logic clock
XM9  c1        rb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ light load on rb
XM10 c1        rb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ 2x N for equal edges
XM11 clk_logic c1  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ few fF of flop clocks plus route
XM12 clk_logic c1  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ 2x N for equal edges
XW4  clk_logic vss cparasitic c=10f                 $ route to the logic

.ends refbuf
