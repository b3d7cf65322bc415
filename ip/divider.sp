* ---------------------------------------------------------------------------
* divider.sp: programmable TSPC counter with three phase retimers
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- gates

.subckt divider_inv vdd vss a y
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ unit
XM2 y a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ 2x N for equal edges
.ends divider_inv

.subckt divider_nand2 vdd vss a b y
XM1 y a n1  vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 2-stack, 2x unit
XM2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 2-stack, 2x unit
XM3 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ unit
XM4 y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ unit
.ends divider_nand2

.subckt divider_nand3 vdd vss a b c y
XM1 y  a n1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ 3-stack, 3x unit
XM2 n1 b n2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ 3-stack, 3x unit
XM3 n2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ 3-stack, 3x unit
XM4 y  a vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ unit
XM5 y  b vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ unit
XM6 y  c vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ unit
.ends divider_nand3

.subckt divider_nor2 vdd vss a b y
XM1 y  a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ unit
XM2 y  b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ unit
XM3 y  a p1  vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ 2-stack, 2x unit
XM4 p1 b vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1   $ 2-stack, 2x unit
.ends divider_nor2

.subckt divider_nor3 vdd vss a b c y
XM1 y  a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ unit
XM2 y  b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ unit
XM3 y  c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ unit
XM4 y  a p1  vdd sg13_lv_pmos w=3u   l=0.13u ng=1   $ 3-stack, 3x unit
XM5 p1 b p2  vdd sg13_lv_pmos w=3u   l=0.13u ng=1   $ 3-stack, 3x unit
XM6 p2 c vdd vdd sg13_lv_pmos w=3u   l=0.13u ng=1   $ 3-stack, 3x unit
.ends divider_nor3

* y = a XOR b as AOI22 over both polarities
.subckt divider_xor2 vdd vss a b y
Xia  vdd vss a ab divider_inv
Xib  vdd vss b bb divider_inv
XM1  y  a  n1  vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 2-stack, 2x unit
XM2  n1 b  vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 2-stack, 2x unit
XM3  y  ab n2  vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 2-stack, 2x unit
XM4  n2 bb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 2-stack, 2x unit
XM5  y  a  p1  vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2-stack, 2x unit
XM6  y  b  p1  vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2-stack, 2x unit
XM7  p1 ab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2-stack, 2x unit
XM8  p1 bb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2-stack, 2x unit
.ends divider_xor2

* ---------------------------------------------------------------- counter flop
* Rising-edge TSPC flop. rst forces y low and so q low, and blocks the
* precharge that would fight it. The static inverter keeps the dynamic node
* off the logic wires.
.subckt divider_tspc vdd vss d clk rst q
XM1  p1  d    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ 2-stack input, 2x unit
XM2  x   clk  p1  vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ 2-stack input, 2x unit
XM3  x   d    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ unit
XM4  p2  rst  vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ precharge 2-stack, fast restore
XM5  y   clk  p2  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ precharge 2-stack, fast restore
XM6  y   x    n1  vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ evaluate 2-stack, beats stage 3
XM7  n1  clk  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1   $ evaluate 2-stack, beats stage 3
XM8  y   rst  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ reset only
XM9  qd  y    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ drives one inverter
XM10 qd  y    n2  vss sg13_lv_nmos w=0.7u l=0.13u ng=1   $ 2-stack, slower than stage 2
XM11 n2  clk  vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1   $ 2-stack, slower than stage 2
XM12 q   qd   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives the next-state logic
XM13 q   qd   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ 2x N for equal edges
.ends divider_tspc

* ---------------------------------------------------------------- retimers
* The three retimers and their output buffers, a cell of their own so that
* the detector bench can drive them without the counter.
.subckt divider_retime vdd vss x lead main lag rst div_lead div_main div_lag
Xrl  vdd vss x lead rst rl rlb dffr
Xrm  vdd vss x main rst rm rmb dffr
Xrg  vdd vss x lag  rst rg rgb dffr

* Clock load dummies
* lag also clocks the last flop, so lead and main each carry one idle flop
* to keep the three phase loads equal.
Xyl  vdd vss vss lead vdd yl ylb dffr
Xym  vdd vss vss main vdd ym ymb dffr

* Output buffers
* Each complement drives a buffer of its own into the same load as the
* true side, as the reference flop does, so that clock-to-output delays match.
Xbl  vdd vss rl  div_lead dffr_buf
Xbm  vdd vss rm  div_main dffr_buf
Xbg  vdd vss rg  div_lag  dffr_buf
Xbli vdd vss rlb dlb      dffr_buf
Xbmi vdd vss rmb dmb      dffr_buf
Xbgi vdd vss rgb dgb      dffr_buf

* div_main goes only to the logic, so it carries dummy gate area
* that keeps its buffer's delay with the other two.
XMdn  vss div_main vss vss sg13_lv_nmos w=1.5u l=0.3u ng=1   $ 0.45 um2, with P about half of div_lag's gate area
XMdp  vdd div_main vdd vdd sg13_lv_pmos w=3u   l=0.3u ng=1   $ 0.9 um2, its route is 3 fF longer

* Routes
XWrl  rl  vss cparasitic c=2f                        $ flop to buffer, local
XWrm  rm  vss cparasitic c=2f                        $ flop to buffer, local
XWrg  rg  vss cparasitic c=2f                        $ flop to buffer, local
XWrlb rlb vss cparasitic c=2f                        $ flop to buffer, local
XWrmb rmb vss cparasitic c=2f                        $ flop to buffer, local
XWrgb rgb vss cparasitic c=2f                        $ flop to buffer, local
XWlb  dlb vss cparasitic c=25f                       $ a detector input and its route
XWmb  dmb vss cparasitic c=25f                       $ a detector input and its route
XWgb  dgb vss cparasitic c=25f                       $ a detector input and its route

.ends divider_retime

* ---------------------------------------------------------------- divider
* The count runs down from N to 1 and reloads N. States 0 and 1 both reload,
* so the cleared state 0 starts a full count on the first cnt edge. x is high
* while the count is above N/2, and div_half is high for the one cycle that
* leaves state N/2. ndiv3 must be high, as N/2 is taken as 4 + ndiv2..ndiv1.
.subckt divider vdd vss cnt lead main lag ndiv3 ndiv2 ndiv1 ndiv0 rst_n
+ div_lead div_main div_lag div_half

* Reset
XM1 rst rst_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ every clear and reset gate
XM2 rst rst_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2x N for equal edges

* Count state
Xs0 vdd vss n0 cnt rst b0 divider_tspc
Xs1 vdd vss n1 cnt rst b1 divider_tspc
Xs2 vdd vss n2 cnt rst b2 divider_tspc
Xs3 vdd vss n3 cnt rst b3 divider_tspc

* Reload decode
Xt   vdd vss b3 b2 b1 load divider_nor3
Xtb  vdd vss load loadb divider_inv

* Decrement
Xd0  vdd vss b0 d0 divider_inv
Xz1  vdd vss b1 b0 z1 divider_nor2
Xx1  vdd vss b1 b0 d1x divider_xor2
Xd1  vdd vss d1x d1 divider_inv
Xd2  vdd vss b2 z1 d2 divider_xor2
Xz2  vdd vss b2 b1 b0 z2 divider_nor3
Xb3b vdd vss b3 b3b divider_inv
* Only states 2 to 15 decrement, so bit 3 of the result is b3 AND NOT z2.
Xd3  vdd vss b3b z2 d3 divider_nor2

* Reload or decrement
Xl0  vdd vss load ndiv0 l0 divider_nand2
Xl1  vdd vss load ndiv1 l1 divider_nand2
Xl2  vdd vss load ndiv2 l2 divider_nand2
Xl3  vdd vss load ndiv3 l3 divider_nand2
Xk0  vdd vss loadb d0 k0 divider_nand2
Xk1  vdd vss loadb d1 k1 divider_nand2
Xk2  vdd vss loadb d2 k2 divider_nand2
Xk3  vdd vss loadb d3 k3 divider_nand2
Xn0  vdd vss l0 k0 n0 divider_nand2
Xn1  vdd vss l1 k1 n1 divider_nand2
Xn2  vdd vss l2 k2 n2 divider_nand2
Xn3  vdd vss l3 k3 n3 divider_nand2

* Count above N/2
* g = (b1, b0) > (ndiv2, ndiv1), and the count is above N/2 when b3 OR (b2 AND g).
Xm2  vdd vss ndiv2 m2 divider_inv
Xm1  vdd vss ndiv1 m1 divider_inv
Xg1  vdd vss b1 m2 g1 divider_nand2
Xg2  vdd vss b0 m1 b1 g2 divider_nand3
Xg3  vdd vss b0 m1 m2 g3 divider_nand3
Xg   vdd vss g1 g2 g3 g divider_nand3
Xu   vdd vss b2 g u divider_nand2
Xxn  vdd vss b3b u xnext divider_nand2
Xxnb vdd vss xnext xnextb divider_inv

* Half marker
Xfc  vdd vss xnext cnt rst xc divider_tspc
Xhn  vdd vss xc xnextb halfnextb divider_nand2
Xfh  vdd vss halfnextb cnt rst hb div_half dffr
XWh  hb vss cparasitic c=1f                          $ unused output, local
XWhf div_half vss cparasitic c=10f                   $ route to the reference flop

* Last flop
* x is launched on lag, not cnt. lag comes 0.7 T after cnt, which leaves the
* count logic time to settle, and lead then has 0.6 T of setup where cnt would
* leave 0.3 T. The lag retimer takes x a full cycle later, as a shift register.
Xfx  vdd vss xnext lag rst x xb dffr
XWx  x  vss cparasitic c=3f                          $ short net to the retimers
XWxb xb vss cparasitic c=1f                          $ unused output, local

* ---------------------------------------------------------------- retimers
Xrt  vdd vss x lead main lag rst div_lead div_main div_lag divider_retime

.ends divider
