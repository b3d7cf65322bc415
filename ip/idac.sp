* ---------------------------------------------------------------------------
* idac.sp: base current and segmented DAC into the control node
* ---------------------------------------------------------------------------
.subckt idac vdd vss ibias code7 code6 code5 code4 code3 code2 code1 code0
+ sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 ictl

* ---------------------------------------------------------------- nmos mirrors from ibias
* ibias is the filtered gate of the bias's 40 uA thick-oxide diode, so these
* mirrors are thick-oxide too, for matching and for a gate leakage that the
* filter's 4.4 MOhm can carry. They run at half their first density, as the
* bias diode does. pref leaves XMB2 and its cascode only 0.29 V at ss, 1.09 V
* and 125 C, where XMB2 then sat at the edge of saturation and the cells'
* current rose 2.2% per 100 mV of supply; at half the density it needs 0.19 V.
XMB1  nb1   ibias vss vss sg13_hv_nmos w=53.5u l=2u m=32 $ base current less the pedestal, about 540 uA
XMB2  nb2   ibias vss vss sg13_hv_nmos w=40.2u l=2u m=16 $ 220 uA, two DAC cells, sets the 55% span
XMV   pv    ibias vss vss sg13_hv_nmos w=32u l=2u        $ 10 uA for the cascode bias

* ---------------------------------------------------------------- nmos cascodes
* The mirrors' drains would sit at ictl and pref, which follow vdd. The
* cascodes hold them near 0.3 V, on the bias diode's own drain level, so I_ctl
* does not follow the supply.
XKB1  ictl  vcn   nb1 vss sg13_lv_nmos w=32u l=2u m=16  $ 0.08 V across at ictl 0.42 V, ss, 1.09 V, -40 C, code 255
XKB2  pref  vcn   nb2 vss sg13_lv_nmos w=32u l=2u m=6   $ XKB1's density

* vcn is fed from ibias and not from pref. With the cells' reference in its
* feed, vcn and pref formed a loop that failed every operating point method
* at ss and -40 C.
XPV   pv    pv    vdd vdd sg13_lv_pmos w=10u l=4u       $ returns XMV's current from vdd
XSV   vcn   pv    vdd vdd sg13_lv_pmos w=10u l=4u       $ twin of XPV
XRV   vdd   vcn   vss rppd w=0.5u l=390u b=4            $ 1 MOhm, 0.5 uA, holds vcn up in reset
XKV   vcn   vcn   nv  vss sg13_lv_nmos w=9.6u l=2u      $ XKB1's density at 10 uA
XNV   nv    nv    vss vss sg13_lv_nmos w=25.6u l=8u     $ one output unit, nv on out's level
XCV   vcn   vss   cap_cmim w=20u l=20u                  $ 0.6 pF

* ---------------------------------------------------------------- pmos cell reference
* The diode has a cascode of its own, so its drain sits where every cell's
* source drain does and the cells copy it whatever vgc does.
XMP0  x0    pref  vdd vdd sg13_lv_pmos w=36u l=8u m=16  $ 220 uA, twice a cell so pref slews faster at start
XC0   pref  vgc   x0  vdd sg13_lv_pmos w=24u l=4u m=16  $ copy of two cells' cascodes
XCP0  pref  vdd   cap_cmim w=22.6u l=22.6u              $ quiet cell gates, about 0.8 pF

* ---------------------------------------------------------------- divider gate bias
* vgd sits one part Vsg under sd, 0.5 V below vdd, so div lands near 0.7 V and
* every cell source and cascode stays saturated at 1.14 V.
* The chain hangs from vdd on resistors rather than from ibias, so vgd already
* sits at its working level in reset. Fed from ibias, vgd rose to 1.08 V in
* reset, and on release the part gates dragged div below ground. The chain
* runs at eight times its first current, as the parts do.
XRD   vdd   sd    vss rppd w=0.5u l=27.5u b=0           $ 14 kOhm, 0.5 V at 36 uA
XMPR  vgd   vgd   sd  sd  sg13_lv_pmos w=16u l=8u m=32  $ part replica at 2.6 times part density
XRG   vgd   vss   vss rppd w=0.5u l=14.75u b=0          $ 7.5 kOhm, 36 uA with vgd near 0.27 V
XCVG  vgd   vss   cap_cmim w=22.6u l=22.6u              $ holds vgd through part switching

* ---------------------------------------------------------------- cascode gate bias
* The cascodes take their gates from a chain of their own rather than from
* vgd. A route change takes a few tens of fC from div, and the part gates carry
* div and vgd together by 7 to 20 mV for 50 to 100 ns. On vgd that swing moved
* every cascode source and so every whole cell's current. The 72 pF of cascode
* gates kick vgc up when the cells start, so this chain runs at 36 uA to bring
* vgc back within the 2 us that band search waits.
XRDC  vdd   sdc   vss rppd w=0.5u l=27.5u b=0           $ 14 kOhm
XMPC  vgc   vgc   sdc sdc sg13_lv_pmos w=2u l=8u m=256  $ part replica at the first cut's density
XRGC  vgc   vss   vss rppd w=0.5u l=14.75u b=0          $ 7.5 kOhm, 36 uA
XCVC  vgc   vss   cap_cmim w=8u l=8u                    $ with 9 cascode gates, about 72 pF

* ---------------------------------------------------------------- unary cells
* Each 110 uA cell goes whole to out, through the divider, or to the dump. The
* long source and its cascode keep the cell current the same on every route,
* so the divided cell fills the gap to the next code exactly. Route and steering
* switches into out and dump are nmos because those nodes sit near 0.3 V.
XS1  x1 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8         $ unary source, eight units, half of XMP0
XC1  c1 vgc  x1  vdd sg13_lv_pmos w=24u l=4u m=8         $ cascode, Vsg 0.25 V above a part
XF1  c1  t1   out  vss sg13_lv_nmos w=4u l=0.13u m=8     $ route switches, under 10 mV at 110 uA
XD1  c1  gf1  div  vss sg13_lv_nmos w=4u l=0.13u m=8
XP1  c1  t1   div  vdd sg13_lv_pmos w=4u l=0.13u m=8     $ div sits near 0.7 V, so this route needs both types
XE1  c1  vss  dump vss sg13_lv_nmos w=4u l=0.13u m=8     $ first cell is never dumped

XS2  x2 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8
XC2  c2 vgc  x2  vdd sg13_lv_pmos w=24u l=4u m=8
XF2  c2  t2   out  vss sg13_lv_nmos w=4u l=0.13u m=8
XD2  c2  dv2  div  vss sg13_lv_nmos w=4u l=0.13u m=8
XP2  c2  gd2  div  vdd sg13_lv_pmos w=4u l=0.13u m=8
XE2  c2  gf1  dump vss sg13_lv_nmos w=4u l=0.13u m=8

XS3  x3 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8
XC3  c3 vgc  x3  vdd sg13_lv_pmos w=24u l=4u m=8
XF3  c3  t3   out  vss sg13_lv_nmos w=4u l=0.13u m=8
XD3  c3  dv3  div  vss sg13_lv_nmos w=4u l=0.13u m=8
XP3  c3  gd3  div  vdd sg13_lv_pmos w=4u l=0.13u m=8
XE3  c3  gf2  dump vss sg13_lv_nmos w=4u l=0.13u m=8

XS4  x4 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8
XC4  c4 vgc  x4  vdd sg13_lv_pmos w=24u l=4u m=8
XF4  c4  t4   out  vss sg13_lv_nmos w=4u l=0.13u m=8
XD4  c4  dv4  div  vss sg13_lv_nmos w=4u l=0.13u m=8
XP4  c4  gd4  div  vdd sg13_lv_pmos w=4u l=0.13u m=8
XE4  c4  gf3  dump vss sg13_lv_nmos w=4u l=0.13u m=8

XS5  x5 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8
XC5  c5 vgc  x5  vdd sg13_lv_pmos w=24u l=4u m=8
XF5  c5  t5   out  vss sg13_lv_nmos w=4u l=0.13u m=8
XD5  c5  dv5  div  vss sg13_lv_nmos w=4u l=0.13u m=8
XP5  c5  gd5  div  vdd sg13_lv_pmos w=4u l=0.13u m=8
XE5  c5  gf4  dump vss sg13_lv_nmos w=4u l=0.13u m=8

XS6  x6 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8
XC6  c6 vgc  x6  vdd sg13_lv_pmos w=24u l=4u m=8
XF6  c6  t6   out  vss sg13_lv_nmos w=4u l=0.13u m=8
XD6  c6  dv6  div  vss sg13_lv_nmos w=4u l=0.13u m=8
XP6  c6  gd6  div  vdd sg13_lv_pmos w=4u l=0.13u m=8
XE6  c6  gf5  dump vss sg13_lv_nmos w=4u l=0.13u m=8

XS7  x7 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8
XC7  c7 vgc  x7  vdd sg13_lv_pmos w=24u l=4u m=8
XF7  c7  t7   out  vss sg13_lv_nmos w=4u l=0.13u m=8
XD7  c7  dv7  div  vss sg13_lv_nmos w=4u l=0.13u m=8
XP7  c7  gd7  div  vdd sg13_lv_pmos w=4u l=0.13u m=8
XE7  c7  gf6  dump vss sg13_lv_nmos w=4u l=0.13u m=8

XS8  x8 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8
XC8  c8 vgc  x8  vdd sg13_lv_pmos w=24u l=4u m=8
XF8  c8  vss  out  vss sg13_lv_nmos w=4u l=0.13u m=8     $ last cell is never whole, load only
XD8  c8  t7   div  vss sg13_lv_nmos w=4u l=0.13u m=8
XP8  c8  gf7  div  vdd sg13_lv_pmos w=4u l=0.13u m=8
XE8  c8  gf7  dump vss sg13_lv_nmos w=4u l=0.13u m=8

* ---------------------------------------------------------------- pedestal
* One more cell always flows into out, so the output mirror never runs in weak
* inversion, where its ratio bows with the drain voltages.
XS9  x9 pref vdd vdd sg13_lv_pmos w=36u l=8u m=8         $ copy of a unary cell
XC9  lvl vgc x9  vdd sg13_lv_pmos w=24u l=4u m=8
XLR  lvl lvl out vss sg13_lv_nmos w=20u l=1u m=8        $ passes the pedestal, lvl sits one Vgs above out

* ---------------------------------------------------------------- thermometer decode
* The decode and bit drivers are two and four times the unit cells. The route
* switches and their caps grew eight times, and unit drivers slowed the route
* edges enough to put up to 0.9 LSB of overshoot into a carry step.
XT1  t1  code7 code6 code5 vdd vss sg13g2_or3_2
XT2  t2  code7 code6 vdd vss sg13g2_or2_2
XT3  t3  code6 code5 code7 vdd vss sg13g2_a21o_2
XT4  t4  code7 vdd vss sg13g2_buf_4
XT5N gf5 code6 code5 code7 vdd vss sg13g2_o21ai_1
XT6  t6  code7 code6 vdd vss sg13g2_and2_2
XT7  t7  code7 code6 code5 vdd vss sg13g2_and3_2
XT5  t5  gf5 vdd vss sg13g2_inv_4

XG1  gf1 t1 vdd vss sg13g2_inv_4
XG2  gf2 t2 vdd vss sg13g2_inv_4
XG3  gf3 t3 vdd vss sg13g2_inv_4
XG4  gf4 t4 vdd vss sg13g2_inv_4
XG6  gf6 t6 vdd vss sg13g2_inv_4
XG7  gf7 t7 vdd vss sg13g2_inv_4

* divider route of cell k when t(k-1) is high and t(k) is low
XH2  dv2 t2 t1 vdd vss sg13g2_nor2b_2
XH3  dv3 t3 t2 vdd vss sg13g2_nor2b_2
XH4  dv4 t4 t3 vdd vss sg13g2_nor2b_2
XH5  dv5 t5 t4 vdd vss sg13g2_nor2b_2
XH6  dv6 t6 t5 vdd vss sg13g2_nor2b_2
XH7  dv7 t7 t6 vdd vss sg13g2_nor2b_2

XJ2  gd2 dv2 vdd vss sg13g2_inv_4
XJ3  gd3 dv3 vdd vss sg13g2_inv_4
XJ4  gd4 dv4 vdd vss sg13g2_inv_4
XJ5  gd5 dv5 vdd vss sg13g2_inv_4
XJ6  gd6 dv6 vdd vss sg13g2_inv_4
XJ7  gd7 dv7 vdd vss sg13g2_inv_4

* ---------------------------------------------------------------- route charge
* A cell's drain sits near 0.25 V on out or dump and near 0.65 V on div. Each
* cell's div select drives its own drain across that gap through a small cap,
* so a cell joining div no longer draws the charge from div, whose parts take
* tens of ns to make it up, and a cell leaving div no longer drops it into out.
XK1  c1  gf1 cap_cmim w=10.2u l=10.2u                   $ 160 fF; 120 and 200 fF tried in the carry bench
XK2  c2  dv2 cap_cmim w=10.2u l=10.2u
XK3  c3  dv3 cap_cmim w=10.2u l=10.2u
XK4  c4  dv4 cap_cmim w=10.2u l=10.2u
XK5  c5  dv5 cap_cmim w=10.2u l=10.2u
XK6  c6  dv6 cap_cmim w=10.2u l=10.2u
XK7  c7  dv7 cap_cmim w=10.2u l=10.2u
XK8  c8  t7  cap_cmim w=10.2u l=10.2u

* ---------------------------------------------------------------- divider
* 256 equal parts share the routed cell's current. Binary slices take 8 to 128
* parts and each sub cell one part, so one unit device sets every weight.
* The parts grew with the cells, eight times wider at the same length and
* density. Parts of the first-cut size, at eight times their current, let each
* carry pull div and vgd down by 58 mV and left 2.4 LSB after 20 ns.
XQ0  q0  vgd div div sg13_lv_pmos w=16u l=8u m=8        $ part 16u x 8u at 430 nA
XQ1  q1  vgd div div sg13_lv_pmos w=16u l=8u m=16
XQ2  q2  vgd div div sg13_lv_pmos w=16u l=8u m=32
XQ3  q3  vgd div div sg13_lv_pmos w=16u l=8u m=64
XQ4  q4  vgd div div sg13_lv_pmos w=16u l=8u m=128
XU0  u0  vgd div div sg13_lv_pmos w=16u l=8u
XU1  u1  vgd div div sg13_lv_pmos w=16u l=8u
XU2  u2  vgd div div sg13_lv_pmos w=16u l=8u
XU3  u3  vgd div div sg13_lv_pmos w=16u l=8u
XU4  u4  vgd div div sg13_lv_pmos w=16u l=8u
XU5  u5  vgd div div sg13_lv_pmos w=16u l=8u
XU6  u6  vgd div div sg13_lv_pmos w=16u l=8u
XU7  u7  vgd div div sg13_lv_pmos w=16u l=8u

* ---------------------------------------------------------------- steering
XAQ0 q0 bq0  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8    $ small, since channel charge lands in out; eight units for eight times the current
XBQ0 q0 bq0n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAQ1 q1 bq1  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBQ1 q1 bq1n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAQ2 q2 bq2  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBQ2 q2 bq2n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAQ3 q3 bq3  out  vss sg13_lv_nmos w=0.3u l=0.13u m=8
XBQ3 q3 bq3n dump vss sg13_lv_nmos w=0.3u l=0.13u m=8
XAQ4 q4 bq4  out  vss sg13_lv_nmos w=0.6u l=0.13u m=8
XBQ4 q4 bq4n dump vss sg13_lv_nmos w=0.6u l=0.13u m=8
XAU0 u0 bu0  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBU0 u0 bu0n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAU1 u1 bu1  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBU1 u1 bu1n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAU2 u2 bu2  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBU2 u2 bu2n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAU3 u3 bu3  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBU3 u3 bu3n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAU4 u4 bu4  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBU4 u4 bu4n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAU5 u5 bu5  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBU5 u5 bu5n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAU6 u6 bu6  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBU6 u6 bu6n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8
XAU7 u7 bu7  out  vss sg13_lv_nmos w=0.15u l=0.13u m=8
XBU7 u7 bu7n dump vss sg13_lv_nmos w=0.15u l=0.13u m=8

* ---------------------------------------------------------------- bit drivers
XNQ0 bq0n code0 vdd vss sg13g2_inv_2
XPQ0 bq0  bq0n  vdd vss sg13g2_inv_2
XNQ1 bq1n code1 vdd vss sg13g2_inv_2
XPQ1 bq1  bq1n  vdd vss sg13g2_inv_2
XNQ2 bq2n code2 vdd vss sg13g2_inv_2
XPQ2 bq2  bq2n  vdd vss sg13g2_inv_2
XNQ3 bq3n code3 vdd vss sg13g2_inv_2
XPQ3 bq3  bq3n  vdd vss sg13g2_inv_2
XNQ4 bq4n code4 vdd vss sg13g2_inv_2
XPQ4 bq4  bq4n  vdd vss sg13g2_inv_2
XNU0 bu0n sub0  vdd vss sg13g2_inv_2
XPU0 bu0  bu0n  vdd vss sg13g2_inv_2
XNU1 bu1n sub1  vdd vss sg13g2_inv_2
XPU1 bu1  bu1n  vdd vss sg13g2_inv_2
XNU2 bu2n sub2  vdd vss sg13g2_inv_2
XPU2 bu2  bu2n  vdd vss sg13g2_inv_2
XNU3 bu3n sub3  vdd vss sg13g2_inv_2
XPU3 bu3  bu3n  vdd vss sg13g2_inv_2
XNU4 bu4n sub4  vdd vss sg13g2_inv_2
XPU4 bu4  bu4n  vdd vss sg13g2_inv_2
XNU5 bu5n sub5  vdd vss sg13g2_inv_2
XPU5 bu5  bu5n  vdd vss sg13g2_inv_2
XNU6 bu6n sub6  vdd vss sg13g2_inv_2
XPU6 bu6  bu6n  vdd vss sg13g2_inv_2
XNU7 bu7n sub7  vdd vss sg13g2_inv_2
XPU7 bu7  bu7n  vdd vss sg13g2_inv_2

* ---------------------------------------------------------------- output mirror
* The DAC runs at two and a half times its output current and mirrors down.
* Code 255 adds 55% of the base.
XNO  out  out  vss vss sg13_lv_nmos w=25.6u l=8u m=40 $ 110 to 940 uA, forty output units
XNM  nm   out  vss vss sg13_lv_nmos w=25.6u l=8u m=16 $ 2/5 of out, 44 to 376 uA into the control node
XKM  ictl vcn  nm  vss sg13_lv_nmos w=32u l=2u m=11   $ cascode, XKB1's density at code 255
XWO  out  vss  cparasitic c=10f                        $ route from the divider
XWI  ictl vss  cparasitic c=10f                        $ route to the vco

* ---------------------------------------------------------------- dump held at the output's level
* A slice or cell that changes route carries its drain charge between dump and
* out, so dump is held at out's voltage. A diode of its own sat 95 to 145 mV
* away. XLD is XLR's twin at about the pedestal current, so its source lands on
* out's level, and XND sinks whatever the dump takes. XND is a thick-oxide
* device so that its gate stays 0.3 V above dump even at the 13 uA of code 255,
* where a thin-oxide sink let XLD out of saturation and dump fell 64 mV under
* out. XSD is short because a copy of the 8 um pedestal source added 10% to
* pref's gate load and slowed the DAC's start by half a percent.
XSD  lvd  pref vdd vdd sg13_lv_pmos w=7u l=2u m=8       $ about 100 uA, W set for dump on out at code 31
XLD  lvd  lvl dump vss sg13_lv_nmos w=20u l=1u m=8       $ twin of XLR
XND  dump lvd  vss vss sg13_hv_nmos w=60u l=1u m=8       $ gate 0.6 to 0.83 V from 110 to 940 uA
XCD  lvd  vss cap_cmim w=102u l=102u                  $ 16 pF, hold loop crossover under the dump pole
.ends idac
