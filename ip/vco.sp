* ---------------------------------------------------------------------------
* vco.sp: five-stage symmetric-load ring with band bank
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- delay cell
* Non-inverting from inp to outp. Each load is a diode PMOS beside a PMOS at
* vbp, so the swing runs from vdd down to vbp.
* At 16 um the tail ran in triode at slow and 125 C, and the ring moved 0.82%
* per 100 mV of supply with its current held. At 40 um it moves 0.22%.
* The input pair is 8 um wide, so its Vgs leaves the tail 0.1 V more drain.
* At 4 um the replica's tail sat at 0.17 V and a balanced stage's at 0.10 V
* at ss, bcs, 1.09 V and -40 C, against 0.16 V of Vdsat, and the ring's own
* supply moved it 2.7% per 100 mV there.
.subckt vco_stage vdd vss vbp vbn inp inn outp outn
XM1 outn inp  tail vss sg13_lv_nmos w=8u    l=0.13u ng=2   $ min L for speed, wide for a low Vgs over the tail
XM2 outp inn  tail vss sg13_lv_nmos w=8u    l=0.13u ng=2   $ min L for speed, wide for a low Vgs over the tail
XM3 outn outn vdd  vdd sg13_lv_pmos w=24u   l=0.26u ng=4   $ 3/16 of XMR, tail = 3/8 I_ctl
XM4 outn vbp  vdd  vdd sg13_lv_pmos w=24u   l=0.26u ng=4   $ 3/16 of XMR, tail = 3/8 I_ctl
XM5 outp outp vdd  vdd sg13_lv_pmos w=24u   l=0.26u ng=4   $ 3/16 of XMR, tail = 3/8 I_ctl
XM6 outp vbp  vdd  vdd sg13_lv_pmos w=24u   l=0.26u ng=4   $ 3/16 of XMR, tail = 3/8 I_ctl
XM7 tail vbn  vss  vss sg13_lv_nmos w=40u   l=0.5u  ng=10  $ long L for output resistance, wide to stay saturated
.ends vco_stage

* ---------------------------------------------------------------- band cells of one phase
* Cell k is switched in while band < k. The caps grow by 13% per step from
* the top, so each band is the same frequency ratio above the one below.
.subckt vco_bank p t1 t2 t3 t4 t5 t6 t7 vdd vss
XC1 p  b1 cap_cmim w=3.865u l=3.865u   $ 22.4 fF
XC2 p  b2 cap_cmim w=3.56u  l=3.56u    $ 19.0 fF
XC3 p  b3 cap_cmim w=3.4u   l=3.4u     $ 17.3 fF
XC4 p  b4 cap_cmim w=3.19u  l=3.19u    $ 15.2 fF
XC5 p  b5 cap_cmim w=3.035u l=3.035u   $ 13.8 fF
XC6 p  b6 cap_cmim w=2.9u   l=2.9u     $ 12.6 fF
XC7 p  b7 cap_cmim w=2.75u  l=2.75u    $ 11.4 fF
XM1 b1 t1 vss vss sg13_lv_nmos w=1.12u l=0.13u ng=2   $ 0.05 um per fF, RC under a fifth of a delay
XM2 b2 t2 vss vss sg13_lv_nmos w=0.95u l=0.13u ng=2   $ 0.05 um per fF, RC under a fifth of a delay
XM3 b3 t3 vss vss sg13_lv_nmos w=0.87u l=0.13u ng=2   $ 0.05 um per fF, RC under a fifth of a delay
XM4 b4 t4 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=2   $ 0.05 um per fF, RC under a fifth of a delay
XM5 b5 t5 vss vss sg13_lv_nmos w=0.69u l=0.13u ng=2   $ 0.05 um per fF, RC under a fifth of a delay
XM6 b6 t6 vss vss sg13_lv_nmos w=0.63u l=0.13u ng=2   $ 0.05 um per fF, RC under a fifth of a delay
XM7 b7 t7 vss vss sg13_lv_nmos w=0.57u l=0.13u ng=2   $ 0.05 um per fF, RC under a fifth of a delay
XH1 b1 t1 vdd vdd sg13_hv_pmos w=0.15u l=3u  $ thick oxide, 330 kOhm at fast and cold with 1.2 fF
XH2 b2 t2 vdd vdd sg13_hv_pmos w=0.15u l=3u  $ thick oxide, 330 kOhm at fast and cold with 1.2 fF
XH3 b3 t3 vdd vdd sg13_hv_pmos w=0.15u l=3u  $ thick oxide, 330 kOhm at fast and cold with 1.2 fF
XH4 b4 t4 vdd vdd sg13_hv_pmos w=0.15u l=3u  $ thick oxide, 330 kOhm at fast and cold with 1.2 fF
XH5 b5 t5 vdd vdd sg13_hv_pmos w=0.15u l=3u  $ thick oxide, 330 kOhm at fast and cold with 1.2 fF
XH6 b6 t6 vdd vdd sg13_hv_pmos w=0.15u l=3u  $ thick oxide, 330 kOhm at fast and cold with 1.2 fF
XH7 b7 t7 vdd vdd sg13_hv_pmos w=0.15u l=3u  $ thick oxide, 330 kOhm at fast and cold with 1.2 fF
.ends vco_bank

* ---------------------------------------------------------------- oscillator
.subckt vco vdd vss ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9

* Control node
* The reference load is drawn as 28 fingers of the pump copy's 4.57 um width,
* so the copy is exactly a seventh of it.
XMR   ictl ictl vdd  vdd sg13_lv_pmos w=128u l=0.26u ng=28  $ 8x first area for flicker, loads' length for tracking
XCR1  ictl vdd  cap_cmim w=38u l=38u                        $ 2.2 pF each, pole near 50 MHz with XMR's gm
XCR2  ictl vdd  cap_cmim w=38u l=38u
XCR3  ictl vdd  cap_cmim w=38u l=38u
XCR4  ictl vdd  cap_cmim w=38u l=38u
XCR5  ictl vdd  cap_cmim w=38u l=38u
XCR6  ictl vdd  cap_cmim w=38u l=38u
XCR7  ictl vdd  cap_cmim w=38u l=38u
XCR8  ictl vdd  cap_cmim w=38u l=38u
XCR9  ictl vdd  cap_cmim w=38u l=38u

* Replica half cell
* Drawn as four half cells in parallel. Its load and tail noise reaches vbn
* as a current against the tails' gm, so four copies cut it to a quarter.
* Every finger matches the delay cell's.
XR1 rep   vdd  rtail vss sg13_lv_nmos w=32u   l=0.13u ng=8   $ four copies of the delay cell, input on
XR3 rep   rep  vdd   vdd sg13_lv_pmos w=96u   l=0.26u ng=16  $ four copies of the delay cell
XR4 rep   ictl vdd   vdd sg13_lv_pmos w=96u   l=0.26u ng=16  $ four copies of the delay cell
XR7 rtail vbn  vss   vss sg13_lv_nmos w=160u  l=0.5u  ng=40  $ four copies of the delay cell

* Replica amplifier
* The pair is PMOS so that vbn may sit below ictl. An NMOS pair left its
* own drain 0.1 V at fast and hot, where ictl rises to 0.77 V and vbn falls
* to 0.46 V, and the replica then missed ictl by 42 mV.
* The amplifier runs at four times its first current, since its white noise
* at vbn set the replica path from 300 kHz up. The pair keeps 1 um length,
* because a pair at 2 um left the operating point in reset without a
* solution at slow and -40 C. XCB holds the loop's crossover under the
* mirror pole of the loads.
XA1 amid  rep   atail vdd sg13_lv_pmos w=64u l=1u   ng=16  $ weak inversion, 16x area at 4x current
XA2 vbn   ictl  atail vdd sg13_lv_pmos w=64u l=1u   ng=16  $ weak inversion, 16x area at 4x current
XA3 amid  amid  vss   vss sg13_lv_nmos w=16u l=2u   ng=4   $ near the tails' density, so amid tracks vbn
XA4 vbn   amid  vss   vss sg13_lv_nmos w=16u l=2u   ng=4   $ near the tails' density, so amid tracks vbn
XA5 atail ictl  vdd   vdd sg13_lv_pmos w=16u l=0.26u ng=4  $ an 8th of XMR, biased whenever the ring is
XCB   vbn  vss  cap_cmim w=26u l=26u                       $ 1 pF, under 0.1 dB of peaking in vbn

* Ring, twisted at stage 0
XS0 vdd vss ictl vbn p9 p4 p0 p5 vco_stage
XS1 vdd vss ictl vbn p0 p5 p1 p6 vco_stage
XS2 vdd vss ictl vbn p1 p6 p2 p7 vco_stage
XS3 vdd vss ictl vbn p2 p7 p3 p8 vco_stage
XS4 vdd vss ictl vbn p3 p8 p4 p9 vco_stage

* Band decoder
* Thermometer t_k = (band < k), so band 7 switches every cell out.
XD1 t1 band2 band1 band0 vdd vss sg13g2_nor3_1        $ static lines, smallest cells
XD2 t2 band2 band1 vdd vss sg13g2_nor2_1              $ static lines, smallest cells
XD3 t3 band1 band0 band2 vdd vss sg13g2_a21oi_1       $ static lines, smallest cells
XD4 t4 band2 vdd vss sg13g2_inv_1                     $ static lines, smallest cells
XD5 t5 band1 band0 band2 vdd vss sg13g2_o21ai_1       $ static lines, smallest cells
XD6 t6 band2 band1 vdd vss sg13g2_nand2_1             $ static lines, smallest cells
XD7 t7 band2 band1 band0 vdd vss sg13g2_nand3_1       $ static lines, smallest cells

* Band bank
XB0 p0 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB1 p1 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB2 p2 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB3 p3 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB4 p4 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB5 p5 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB6 p6 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB7 p7 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB8 p8 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
XB9 p9 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_bank
.ends vco
