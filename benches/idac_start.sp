* ---------------------------------------------------------------------------
* idac_start.sp: control current after rst_n release, code 128
* ---------------------------------------------------------------------------
* Run from a folder holding header.spice (the corner), stdcells.spice (an
* .include of the kit's standard cells) and cells.spice (ip/bias.sp,
* ip/idac.sp and ip/pump.sp), for example through `make idac-start CORNER=...`.

.include header.spice
.include stdcells.spice
.include cells.spice

* ---------------------------------------------------------------- supply and reset
* The operating point takes the dc value, rst_n high, for the settled current;
* the transient releases rst_n at 1 us with a 1 ns edge.
VDD   vdd      0 {vdd}
Vrst  rst_dr   0 dc {vdd} PWL(0 0 1u 0 1.001u {vdd})
Rrst  rst_n    rst_dr 1k                        $ register output
Vhigh high     0 {vdd}
Vlow  low      0 0

* ---------------------------------------------------------------- bias and DAC at code 128
Xbias vdd 0 rst_n ibias bias
Xidac vdd 0 ibias high low low low low low low low
+     low low low low low low low low dac_out idac
XWibias ibias 0 cparasitic c=15f                $ bias route to the DAC

* ---------------------------------------------------------------- ring's reference load and pump
Vsense ictl dac_out 0
XMR   ictl ictl vdd vdd sg13_lv_pmos w=128u l=0.26u ng=32 $ copy of the ring's reference load
Xpump vdd 0 low low low ictl pump
XWictl ictl 0 cparasitic c=25f                  $ control route to ring and pump

.control
op
let settled_now = 1e6 * i(vsense)
set settled = "$&settled_now"
tran 2n 3.2u
meas tran start_1us find i(vsense) at=2u
meas tran start_2us find i(vsense) at=3u
let after_1us = 1e6 * start_1us
let after_2us = 1e6 * start_2us
let short_1us = 100 * (1 - after_1us / $settled)
let short_2us = 100 * (1 - after_2us / $settled)
echo "settled_ua = $settled"
echo "start_1us_ua = $&after_1us"
echo "start_2us_ua = $&after_2us"
echo "short_1us_pct = $&short_1us"
echo "short_2us_pct = $&short_2us"
.endc
.end
