nevlock pump bench: unit current as a share of the control current
* ---------------------------------------------------------------------------
* pump.sp: pump copy ratio against the ring's control current
* ---------------------------------------------------------------------------
* Run from a folder holding header.inc (a corner's models, as written by
* benches/lib/header.py) and cells.inc (the kit's standard cells and the
* cells of ip/), with ngspice -b pump.sp.

.include header.inc
.include cells.inc

* ---------------------------------------------------------------- supply and levels
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Vrst rst_drive 0 {vdd}
Rrst rst_n rst_drive 1k                $ register output

* ---------------------------------------------------------------- band 4, code 128
Rband2  band2 high 1k                  $ register output
Rband1  band1 low  1k                  $ register output
Rband0  band0 low  1k                  $ register output
Rcode7  code7 high 1k                  $ register output
Rcodes  codes low  1k                  $ register outputs, lower bits

* ---------------------------------------------------------------- bias, DAC, ring and idle pump
Xbias vdd 0 rst_n ibias bias
Xidac vdd 0 ibias code7 codes codes codes codes codes codes codes
+ low low low low low low low low dac_out idac
Vdac ictl dac_out 0
Xpump vdd 0 low low low ictl pump
Xvco vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps

* ---------------------------------------------------------------- wire loads and next stages
XWibias ibias  0 cparasitic c=15f
XWictl  ictl   0 cparasitic c=25f
XWlead  lead   0 cparasitic c=12f
XWmain  main   0 cparasitic c=15f
XWlag   lag    0 cparasitic c=12f
XWcnt   cnt    0 cparasitic c=12f

* ---------------------------------------------------------------- pumps at the control voltage
* A pulse is short against the control node's pole, so each pump state is
* read with its ictl held at the loop's idle control voltage, set after the
* first operating point. The detector's gates drive e1 and e2.
.param vhold=0.6
Vidle  n_idle  0 {vhold}
Vearly n_early 0 {vhold}
Vlate  n_late  0 {vhold}
Re1 e1 high 1k                         $ gate output
Re2 e2 high 1k                         $ gate output
Xidle  vdd 0 low low low n_idle  pump
Xearly vdd 0 e1  low low n_early pump
Xlate  vdd 0 low e2  low n_late  pump

* ---------------------------------------------------------------- ratios
* A late pulse adds one unit to the pump's sink and an early pulse removes
* one, so each step over the control current is the copy ratio. A source's
* current flows into its positive node, so a pump's sink reads as -i.
* Each operating point is the first point of a short transient, so that the
* .ic holds the bias filter's bypass closed.
.ic v(xbias.settle)=0

.control
tran 1p 1p
let control = i(vdac)[0]
let level = v(ictl)[0]
set control_a = "$&control"
set level_v = "$&level"
destroy all

alterparam vhold = $level_v
reset
tran 1p 1p
let control_ua = $control_a * 1e6
let ictl_v = $level_v
let late_step = (i(vidle)[0] - i(vlate)[0]) / $control_a
let early_step = (i(vearly)[0] - i(vidle)[0]) / $control_a
print control_ua ictl_v
let copy_ratio = late_step
print copy_ratio
let copy_ratio = early_step
print copy_ratio
.endc
.end
