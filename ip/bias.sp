* ---------------------------------------------------------------------------
* bias.sp: rppd current reference with PTAT and CTAT blend
* ---------------------------------------------------------------------------
.subckt bias vdd vss rst_n ibias

* ---------------------------------------------------------------- mirror
XMPA na   pg   vdd vdd sg13_lv_pmos w=2.5u l=2u    $ 10 uA at gm/ID 4, puts pg near 0.45 V
XMPB nb   pg   vdd vdd sg13_lv_pmos w=2.5u l=2u    $ twin of XMPA
XMPO ibias pg  vdd vdd sg13_lv_pmos w=2.5u l=2u m=2 $ two units give 20 uA out
XMPT tail pg   vdd vdd sg13_lv_pmos w=0.5u l=2u    $ 2 uA amplifier tail, 1/5 unit
XCPG pg vdd cap_cmim w=12u l=12u                   $ dominant pole of the loop, about 0.2 pF

* ---------------------------------------------------------------- branches
XD1  na   na   lift vss sg13_lv_nmos w=8u l=1u       $ weak inversion, Vgs near 0.25 V
XD2  sb   sb   lift vss sg13_lv_nmos w=8u l=1u m=8   $ eight times XD1 for the PTAT part
XR1  nb   sb   vss rppd w=0.5u l=60u b=0             $ 75 mV over 2.5 uA, a quarter of the branch
XR2A na   lift vss rppd w=0.5u l=68u b=0             $ CTAT part, Vgs over R2, three quarters
XR2B nb   lift vss rppd w=0.5u l=68u b=0             $ twin of XR2A

* Both branches return through XRL, which lifts the amplifier's input common
* mode by about 0.2 V. Without it the pair ran out of drain voltage at fast,
* 1.26 V and 125 C, and its offset bent the hot end of the current.
XRL  lift vss  vss rppd w=1u l=40u b=0              $ 10 kOhm, 0.2 V at the 20 uA of both branches

* ---------------------------------------------------------------- amplifier
XMI1 la   nb   tail vdd sg13_lv_pmos w=2u l=2u     $ pmos pair works at 0.45 V common mode
XMI2 pg   na   tail vdd sg13_lv_pmos w=2u l=2u     $ twin of XMI1
XML1 la   la   vss vss sg13_lv_nmos w=1u l=4u      $ long load for gain
XML2 pg   la   vss vss sg13_lv_nmos w=1u l=4u      $ twin of XML1

* ---------------------------------------------------------------- start-up and reset
* The kick pulls pg low until the branches carry current. rst_n low holds the
* reference off so that every release exercises the start-up path.
XIR  rstb rst_n vdd vss sg13g2_inv_1
XMK  pg   kick lift vss sg13_lv_nmos w=0.5u l=0.5u $ kick sized to overdrive the amplifier
XMKP kick vss  vdd vdd sg13_lv_pmos w=0.15u l=16u  $ weak pull-up, under 0.3 uA
XMKN kick na   lift vss sg13_lv_nmos w=8u l=1u     $ copy of XD1, so the kick lets go at every corner
XMKR kick rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ no kick in reset
XMRP pg   rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ mirror off in reset
XMRN na   rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ branch nodes low in reset
.ends bias
