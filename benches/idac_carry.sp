* ---------------------------------------------------------------------------
* idac_carry.sp: DAC code steps across the unary carries
* ---------------------------------------------------------------------------
* Run from a folder holding header.spice (benches/lib/header.py), cells.spice
* (ip/bias.sp and ip/idac.sp) and carry_codes.spice, e.g. ngspice -b idac_carry.sp.
.include header.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells.spice

* ---------------------------------------------------------------- supply and code sequence
VDD    vdd    0 {vdd}
Vrst   rst_d  0 {vdd}
Rrst   rst_n  rst_d 1k
.include carry_codes.spice
Vsub   sub_d  0 0
Rsub   sub    sub_d 1k

* ---------------------------------------------------------------- control current
Xbias  vdd 0 rst_n ibias bias
Xidac  vdd 0 ibias code7 code6 code5 code4 code3 code2 code1 code0
+      sub sub sub sub sub sub sub sub ictl idac
XWib   ibias 0 cparasitic c=15f

* ---------------------------------------------------------------- ring's control node
* The ring copies the current of its reference diode, so that current is the
* one measured. The gate load stands for the twenty cell loads and the replica.
Vring  vdd    vref 0                                            $ ammeter
XMR    ictl   ictl vref vdd sg13_lv_pmos w=128u l=0.26u ng=32   $ copy of the ring's reference load
XCR    ictl   vdd  cap_cmim w=107u l=107u                       $ copy of the ring's control capacitor
XMG    vdd    ictl vdd  vdd sg13_lv_pmos w=436.8u l=0.26u ng=84 $ gates of 21 cell loads, 20.8u each
XMPU   pump_d ictl vdd  vdd sg13_lv_pmos w=2u l=0.26u ng=1      $ pump mirror's gate
XMPD   pump_d pump_d 0  0   sg13_lv_nmos w=1u l=0.26u ng=1      $ its diode load
XWictl ictl   0 cparasitic c=35f

.options method=trap
.tran 20p 2240n 0 200p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata idac_carry.txt i(Vring)
.endc
.end
