* ---------------------------------------------------------------------------
* bias.sp: rppd current reference with PTAT and CTAT blend
* ---------------------------------------------------------------------------
.subckt bias vdd vss rst_n ibias

* ---------------------------------------------------------------- mirror
* The mirror runs at half its first density. At 10 um, ss, 1.09 V and -40 C
* it needed 0.28 V of drain against the 0.20 to 0.22 V that nad and dio
* leave it, and the output rose 1.0% as the supply fell 50 mV.
XMPA nad  pg   vdd vdd sg13_lv_pmos w=20u l=4u     $ 10 uA, Vdsat 0.21 V at ss and -40 C
XMPB nbd  pg   vdd vdd sg13_lv_pmos w=20u l=4u     $ twin of XMPA
XMPO dio  pg   vdd vdd sg13_lv_pmos w=20u l=4u m=4 $ four units give 40 uA out
XMPT tail pg   vdd vdd sg13_lv_pmos w=8u l=8u      $ 2 uA amplifier tail, long so la holds with vdd
XMPD pg   pg   vdd vdd sg13_lv_pmos w=8u l=4u      $ 5 uA diode, weak so the kick can pull pg

* XRSA and XRSB drop 0.24 V, so the branch mirrors work near XMPO's
* source-drain voltage and their output conductance matches. Without them the
* output gained 0.8% per 100 mV of supply over the branch current, and with
* 0.3 V it lost 1.5% at ss, 125 C and 1.09 V. With the wider mirror and the
* lower dio, lengths from 36.5 to 48 um moved the DAC's output from +0.9% to
* -0.8% per 100 mV at ss, bcs and -40 C, and 46 um sits near the middle.
XRSA nad  na   vss rppd w=0.5u l=46u b=0            $ 24 kOhm, 0.24 V at 10 uA
XRSB nbd  nb   vss rppd w=0.5u l=46u b=0            $ twin of XRSA

* ---------------------------------------------------------------- branches
XD1  na   na   lift vss sg13_lv_nmos w=8u l=1u       $ weak inversion, Vgs near 0.25 V
XD2  sb   sb   lift vss sg13_lv_nmos w=8u l=1u m=8   $ eight times XD1 for the PTAT part
XR1  nb   sb   vss rppd w=0.5u l=48u b=0             $ about 70 mV over 2.8 uA, a quarter of the branch
XR2A na   lift vss rppd w=0.5u l=68u b=0             $ CTAT part, Vgs over R2, three quarters
XR2B nb   lift vss rppd w=0.5u l=68u b=0             $ twin of XR2A

* Both branches return through XRL, which lifts the amplifier's input common
* mode by about 0.2 V. Without it the pair ran out of drain voltage at fast,
* 1.26 V and 125 C, and its offset bent the hot end of the current.
XRL  lift vss  vss rppd w=1u l=40u b=0              $ 10 kOhm, 0.2 V at the 20 uA of both branches

* ---------------------------------------------------------------- amplifier
* The pair drives an nmos stage into the diode XMPD rather than pg itself.
* pg follows vdd, and a pair loaded at pg saw its drains part with the supply,
* so its offset moved the current 2.9% per 100 mV. Here both drains sit one
* nmos Vgs above vss.
* XMPD takes twice its first share of the mirror's density, because the
* wider mirror doubled pg's capacitance, and with the first share the loop
* rang for 2 us after release at slow and 125 C and left ibias 0.3% high
* when the filter's bypass let go.
XMI1 la   na   tail vdd sg13_lv_pmos w=16u l=2u    $ pmos pair at 0.45 V common mode, wide so tail stays low
XMI2 amp  nb   tail vdd sg13_lv_pmos w=16u l=2u    $ twin of XMI1
XML1 la   la   vss vss sg13_lv_nmos w=1u l=4u      $ long load for gain
XML2 amp  la   vss vss sg13_lv_nmos w=1u l=4u      $ twin of XML1
XMG  pg   amp  vss vss sg13_lv_nmos w=1u l=4u m=4  $ four loads, so amp sits on la's level at 5 uA
XCA  amp  az   cap_cmim w=18u l=18u                $ dominant pole of the loop, about 0.5 pF
XRZ  az   vss  vss rppd w=0.5u l=190u b=0            $ 100 kOhm, zero near 3 MHz against ringing

* ---------------------------------------------------------------- start-up and reset
* The kick pulls pg low until the branches carry current. rst_n low holds the
* reference off so that every release exercises the start-up path. amp waits
* near its working level, so XMG draws about its own current at release and
* the loop starts without waiting for the pair to charge XCA.
XIR  rstb rst_n vdd vss sg13g2_inv_1
XMK  pg   kick lift vss sg13_lv_nmos w=2u l=0.5u   $ kick sized to overdrive XMPD
XMKP kick vss  vdd vdd sg13_lv_pmos w=0.3u l=2u    $ pull-up of a few uA, which XMKN beats once na is up
XMKN kick na   vss vss sg13_lv_nmos w=8u l=1u      $ XD1 copy with the lift added, so the kick lets go when cold too
XMKR kick rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ no kick in reset
XMRP pg   rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ mirror off in reset
XMRN na   rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ branch nodes low in reset
XMRA amp  rstb pre vss sg13_lv_nmos w=0.5u l=0.5u  $ amp held near its working level in reset
XRP1 rstb pre  vss rppd w=0.5u l=390u b=0            $ 200 kOhm, pre at 0.3 vdd in reset only
XRP2 pre  vss  vss rppd w=0.5u l=167u b=0            $ 86 kOhm

* ---------------------------------------------------------------- overcurrent release
* With pg low, the lift raises na and nb past the pmos pair's input range, the
* pair and its load cut off, and pg is left to leakage, where the cold
* operating point stalled. XMC1 and XMC2 follow sb and pull pg back up from
* there. Stacked and gated from sb, they leak under 1 nA into pg at the operating point.
XMC1 vdd  sb   mc   vss sg13_lv_nmos w=0.5u l=1u   $ uA only once sb is far above pg
XMC2 mc   sb   pg   vss sg13_lv_nmos w=0.5u l=1u   $ stacked twin, cuts the leak at ss and 125 C

* With pg low the pair cuts off and amp floats. A thick-oxide pull-down,
* off by 0.3 V at the operating point, lets go of XMG once sb runs high.
XMCA amp  sb   vss vss sg13_hv_nmos w=0.45u l=1u   $ sb near 0.38 V at the operating point

* ---------------------------------------------------------------- output diode
* ibias carries the diode's gate voltage through the filter below, and the
* DAC's thick-oxide mirrors copy it. Their current moves 12% between 0.3 and
* 0.74 V of drain, so the diode is cascoded from a twin of the DAC's cascode
* bias and its drain d0 sits on the mirrors' drain level.
XMB0 d0   dio  vss vss sg13_hv_nmos w=32u l=2u m=4  $ 40 uA at half the first density, dio 60 mV lower
XKB0 dio  vcb  d0  vss sg13_lv_nmos w=37.6u l=2u    $ the DAC cascodes' density
XMPV vcb  pg   vdd vdd sg13_lv_pmos w=20u l=4u      $ 10 uA, one unit
XKV0 vcb  vcb  nv0 vss sg13_lv_nmos w=9.6u l=2u     $ twin of the DAC's XKV
XNV0 nv0  nv0  vss vss sg13_lv_nmos w=25.6u l=8u    $ twin of the DAC's XNV

* ---------------------------------------------------------------- filter
* The low-pass lies outside the reference's loop. Every gate on ibias is
* thick-oxide, so that the leakage drop across XRF stays under 0.5 mV.
XRF  dio  ibias vss rppd w=0.5u l=256u b=32         $ 4.4 MOhm in 33 legs
XCF  ibias vss cap_cmim w=130u l=130u               $ with the mirror gates, corner near 1.9 kHz

* ---------------------------------------------------------------- precharge in reset
* The 40 uA diode alone took 0.4 to 0.7 us to charge ibias's 33 pF after
* release, and the ring started up to 0.74 us late at slow and -40 C. In
* reset a switched divider holds dio, and through the bypass ibias, near
* its working level, so release leaves only the last few tens of mV.
XMPP pcu  rst_n vdd vdd sg13_lv_pmos w=4u l=0.13u   $ on in reset only
XRPU pcu  dio   vss rppd w=1u l=15u b=0              $ 4 kOhm
XRPD dio  pcd   vss rppd w=1u l=30.5u b=0            $ 7.9 kOhm, dio near 0.66 vdd, 100 ns with the gates
XMNP pcd  rstb  vss vss sg13_lv_nmos w=2u l=0.13u   $ on in reset only

* ---------------------------------------------------------------- filter bypass
* XSB and XSBN short XRF in reset and until settle crosses the inverter's
* threshold, 1.6 to 1.8 us after the reference starts, so ibias follows the
* diode meanwhile. Benches hold settle at vss for their operating point.
* XSB sits in a well of its own on dio. In the vdd well its p+ junction fed
* XRF and left 1.1 mV across it at fast and 125 C.
XMSC settle pg  vdd vdd sg13_lv_pmos w=3.2u l=8u    $ about 0.5 uA once the reference runs
XCS  settle vss cap_cmim w=40u l=40u                $ 2.4 pF
XMSR settle rstb vss vss sg13_lv_nmos w=0.5u l=0.13u $ settle at vss in reset
XIS1 open_n settle vdd vss sg13g2_inv_1
XIS2 open   open_n vdd vss sg13g2_inv_1
XSB  dio  open   ibias dio sg13_lv_pmos w=4u l=0.13u $ well of its own on dio, so no junction feeds ibias
XSBN dio  open_n ibias vss sg13_lv_nmos w=4u l=0.13u $ transmission gate, since dio starts near vss
XSBD ibias open ibias vss sg13_lv_nmos w=2u l=0.13u $ half of XSBN, takes back its channel charge at release
.ends bias
