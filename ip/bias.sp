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
XD1  na   na   vss vss sg13_lv_nmos w=8u l=1u        $ weak inversion, Vgs near 0.3 V
XD2  sb   sb   vss vss sg13_lv_nmos w=8u l=1u m=8    $ eight times XD1 for the PTAT part
XR1  nb   sb   vss rppd w=0.5u l=32u b=0             $ 70 mV over the PTAT current
XR2A na   vss  vss rppd w=0.5u l=108u b=0            $ CTAT part, Vgs over R2
XR2B nb   vss  vss rppd w=0.5u l=108u b=0            $ twin of XR2A

* ---------------------------------------------------------------- amplifier
XMI1 la   nb   tail vdd sg13_lv_pmos w=2u l=2u     $ pmos pair works at 0.3 V common mode
XMI2 pg   na   tail vdd sg13_lv_pmos w=2u l=2u     $ twin of XMI1
XML1 la   la   vss vss sg13_lv_nmos w=1u l=4u      $ long load for gain
XML2 pg   la   vss vss sg13_lv_nmos w=1u l=4u      $ twin of XML1

* ---------------------------------------------------------------- start-up and reset
* The kick pulls pg low until the branches carry current. rst_n low holds the
* reference off so that every release exercises the start-up path.
XIR  rstb rst_n vdd vss sg13g2_inv_1
XMK  pg   kick vss vss sg13_lv_nmos w=0.5u l=0.5u  $ kick sized to overdrive the amplifier
XMKP kick vss  vdd vdd sg13_lv_pmos w=0.15u l=8u   $ weak pull-up, about 0.5 uA
XMKN kick na   vss vss sg13_lv_nmos w=4u l=1u      $ releases the kick once na rises
XMKR kick rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ no kick in reset
XMRP pg   rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ mirror off in reset
XMRN na   rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ branch nodes low in reset
.ends bias
