* ---------------------------------------------------------------------------
* dffr.sp: static rising-edge flop with asynchronous clear
* ---------------------------------------------------------------------------

.subckt dffr vdd vss d clk clr q qb

* Local clock complement
* The n-side of the slave gate switches on the input clock itself, which keeps
* one inverter out of the clock-to-q path.
XM1  clkb  clk   vss  vss  sg13_lv_nmos w=0.7u l=0.13u ng=1   $ drives four pass gates
XM2  clkb  clk   vdd  vdd  sg13_lv_pmos w=1.4u l=0.13u ng=1   $ 2x N for equal edges

* Clear inverter
XM3  clrn  clr   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ asynchronous path, not timed
XM4  clrn  clr   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ asynchronous path, not timed

* Master input gate, open while clk is low
XM5  d     clkb  ma   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ setup only, kept small
XM6  d     clk   ma   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ setup only, kept small

* Master hold gate, open while clk is high
XM7  md    clk   ma   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ holds ma, minimum
XM8  md    clkb  ma   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ holds ma, minimum

* Master true and complement, both forced by clear
* mc = NAND(ma, clrn) is the complement of d, md = NOR(mab, clr) is d.
XM9  mc    ma    mcx  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1   $ stacked pair, 2x unit
XM10 mcx   clrn  vss  vss  sg13_lv_nmos w=1.2u l=0.13u ng=1   $ stacked pair, 2x unit
XM11 mc    ma    vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   $ drives slave pass gate
XM12 mc    clrn  vdd  vdd  sg13_lv_pmos w=1.2u l=0.13u ng=1   $ drives slave pass gate
XM13 mab   ma    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ internal, minimum
XM14 mab   ma    vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ internal, minimum
XM15 md    mab   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ drives slave pass gate
XM16 md    clr   vss  vss  sg13_lv_nmos w=0.6u l=0.13u ng=1   $ drives slave pass gate
XM17 md    mab   mdx  vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1   $ stacked pair, 2x unit
XM18 mdx   clr   vdd  vdd  sg13_lv_pmos w=2.4u l=0.13u ng=1   $ stacked pair, 2x unit

* Slave pass gates, open while clk is high
* Both slave nodes are driven from the master at once, so q and qb switch
* through equal paths.
XM19 mc    clk   sa   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clock-to-q path
XM20 mc    clkb  sa   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ clock-to-q path
XM21 md    clk   sq   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clock-to-q path
XM22 md    clkb  sq   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ clock-to-q path

* Slave cross-coupled pull-ups
* The slave node that falls pulls its partner up at once, so q and qb switch
* together instead of waiting for the late p-side of the pass gate.
XM23 sq    sa    vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1   $ weaker than the pass gate n-side
XM24 sa    sq    vdd  vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1   $ weaker than the pass gate n-side

* Direct slave clear
XM25 sq    clr   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ clears q without waiting for the master

* Slave keepers, open while clk is low
* sq keeps NOR(sa, clr) and sa keeps NAND(sq, clrn), so clear also acts
* while the slave holds.
XM26 sqk   sa    vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ keeper, minimum
XM27 sqk   clr   vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ keeper, minimum
XM28 sqk   sa    sqx  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ keeper, stacked
XM29 sqx   clr   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ keeper, stacked
XM30 sak   sq    sax  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ keeper, stacked
XM31 sax   clrn  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ keeper, stacked
XM32 sak   sq    vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ keeper, minimum
XM33 sak   clrn  vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ keeper, minimum
XM34 sqk   clkb  sq   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ keeper gate, minimum
XM35 sqk   clk   sq   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ keeper gate, minimum
XM36 sak   clkb  sa   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ keeper gate, minimum
XM37 sak   clk   sa   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ keeper gate, minimum

* Outputs
XM38 q     sa    vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ an output buffer, or a route plus a gate
XM39 q     sa    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ 2x N for equal edges
XM40 qb    sq    vss  vss  sg13_lv_nmos w=2.2u l=0.13u ng=1   $ low trip, so qb falls as q rises
XM41 qb    sq    vdd  vdd  sg13_lv_pmos w=1.4u l=0.13u ng=1   $ qb rise is never timed

.ends dffr

* ---------------------------------------------------------------- output buffer
* The retimers and the reference flop each leave through this buffer, so the
* detector sees equal delays and edges from all four.
.subckt dffr_buf vdd vss a y
XM1 mid a   vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ taper 4 from the flop output
XM2 mid a   vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1   $ 2x N for equal edges
XM3 y   mid vss vss sg13_lv_nmos w=6u   l=0.13u ng=2   $ 40 fF well under 60 ps at the slow corner
XM4 y   mid vdd vdd sg13_lv_pmos w=12u  l=0.13u ng=4   $ 2x N for equal edges
.ends dffr_buf
