* ---------------------------------------------------------------------------
* bias_filter.sp: filtered bias line, bypass release and supply current
* ---------------------------------------------------------------------------
* Run from a folder holding header.spice (the corner, with .temp), stdcells.spice
* (an .include of the kit's standard cells) and cells.spice (ip/bias.sp and
* ip/idac.sp), for example through `make bias-filter CORNER=... TEMP=...`.

.include header.spice
.include stdcells.spice
.include cells.spice

* ---------------------------------------------------------------- supplies
* Bias, DAC and the reference load each get their own source, so the
* supply current of each block is read apart from the control current.
VDDB  vdd_b    0 {vdd}
VDDI  vdd_i    0 {vdd}
VDDR  vdd_r    0 {vdd}
Vrst  rst_dr   0 {vdd}
Rrst  rst_n    rst_dr 1k                        $ register output
Vhigh high     0 {vdd}
Vlow  low      0 0

* ---------------------------------------------------------------- bias and DAC at code 128
Xbias vdd_b 0 rst_n ibias bias
Xidac vdd_i 0 ibias high low low low low low low low
+     low low low low low low low low dac_out idac
XWibias ibias 0 cparasitic c=15f                $ bias route to the DAC

* ---------------------------------------------------------------- ring's reference load
Vsense ictl dac_out 0
XMR   ictl ictl vdd_r vdd_r sg13_lv_pmos w=128u l=0.26u ng=32 $ copy of the ring's reference load
XWictl ictl 0 cparasitic c=25f                  $ control route to ring and pump
Itest 0 ictl dc 0 ac 1

* The transient holds settle at vss for its operating point, so that point is
* taken with the bypass closed. The plain op has no such hold and settles with
* the bypass open.
.ic v(xbias.settle)=0
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* open bypass, as a .noise or .op of any bench finds it
op
let open_ua = 1e6 * i(vsense)
let drop_mv = 1e3 * (v(xbias.dio) - v(ibias))
let bias_ua = -1e6 * i(vddb)
let dac_ua = -1e6 * i(vddi)
set open_ua = "$&open_ua"
set drop_mv = "$&drop_mv"
set bias_ua = "$&bias_ua"
set dac_ua = "$&dac_ua"
destroy all

* filter corner from the resistor's own noise at the control node
noise v(ictl) itest dec 50 10 1Meg 1
setplot noise1
let rf = onoise_n.xbias.xrf.nr1
let rf_low = rf[0]
let k = 0
let corner = 0
while k < length(rf)
  if corner = 0
    if rf[k] < rf_low / 2
      let above = ln(rf[k - 1] / (rf_low / 2))
      let below = ln((rf_low / 2) / rf[k])
      let corner = exp((below * ln(frequency[k - 1]) + above * ln(frequency[k])) / (above + below))
    end
  end
  let k = k + 1
end
set corner_hz = "$&corner"
destroy all

* closed bypass at t = 0, release as settle charges
tran 5n 4u
let closed_ua = 1e6 * i(vsense)[0]
let half = supply / 2
meas tran open_us when v(xbias.open)=half rise=1
meas tran end_ua find i(vsense) at=4u
let open_at = 1e6 * open_us
let end_now = 1e6 * end_ua
let kick_pct = 100 * (end_now / closed_ua - 1)
echo "open_ua = $open_ua"
echo "closed_ua = $&closed_ua"
echo "drop_mv = $drop_mv"
echo "bias_supply_ua = $bias_ua"
echo "dac_supply_ua = $dac_ua"
echo "filter_corner_hz = $corner_hz"
echo "bypass_open_us = $&open_at"
echo "after_release_ua = $&end_now"
echo "release_step_pct = $&kick_pct"
.endc
.end
