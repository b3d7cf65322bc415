nevlock model bench: ring frequency at a list of bands and control currents
* ---------------------------------------------------------------------------
* ring.sp: ring frequency at listed bands and control currents
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and point
* Run from a folder holding corner.inc (the corner's header, the kit's
* standard cells and the blocks) and point.inc, which lists the points, for
* example
* .param tmeas=4n periods=1
* .control
* compose bands  values 4     4
* compose ictls  values 95u   105u
* compose steps  values 38.6p 35.0p
* compose stops  values 9.8n  9.3n
* compose offsets values 0    0
* set replica_input = ( xa2 )
* .endc
* ictls are the DAC's currents at codes, from dac.sp with bias and idac.
* A bench sink holds each here, because bias and idac double the cost of a
* transient step and carry no signal at a fixed code. Every point gets its
* own operating point and start, so each reading is taken the same time
* after the kick. One ngspice session runs the whole list, which saves the
* netlist's parse of every point after the first.
* A nonzero offset shifts the threshold of the replica amplifier's input
* devices (XA2, or each of its fingers in a drawn ring's extraction, listed
* in replica_input) for that point and the ones after it, so a list with
* offsets starts with its zero points.
.include corner.inc
.include point.inc

* ---------------------------------------------------------------- supply and band
Vdd vdd 0 {vdd}
Vband2 band2_drive 0 0
Vband1 band1_drive 0 0
Vband0 band0_drive 0 0
Rband2 band2 band2_drive 1k   $ register output
Rband1 band1 band1_drive 1k   $ register output
Rband0 band0 band0_drive 1k   $ register output
Vlow low 0 0

* ---------------------------------------------------------------- control current
Isink dac_out 0 0   $ the DAC's measured current at a code
Vsense ictl dac_out 0

* ---------------------------------------------------------------- oscillator, taps and pump
Xvco vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps
Xpump vdd 0 low low low ictl pump
XWictl ictl 0 cparasitic c=25f   $ control route to ring and pump

* ---------------------------------------------------------------- next stages and routes
XLmain spine_in main vdd 0 sg13g2_inv_1   $ clock buffer input
XLcnt cnt_load cnt vdd 0 sg13g2_inv_4   $ divider's first TSPC stage
XWlead lead 0 cparasitic c=12f   $ route to the divider's retimer
XWmain main 0 cparasitic c=15f   $ route to retimer and clock buffer
XWlag lag 0 cparasitic c=12f   $ route to the divider's retimer
XWcnt cnt 0 cparasitic c=12f   $ route to the divider's counter

* ---------------------------------------------------------------- start
* A short current pulse out of p0 sets the ring off without an .ic, which
* would double the operating point's iterations.
Ikick p0 0 PWL(0 0 0.1n 300u 0.2n 300u 0.3n 0)   $ 30 fC, sets the ring off

.options method=trap klu
* Direct Newton fails on the ring's balanced operating point, and gmin
* stepping takes half again the iterations of source stepping, so go
* straight to source stepping.
.options noopiter gminsteps=0
.csparam supply={vdd}
.csparam from={tmeas}
.csparam last={1 + 2*periods}

* ---------------------------------------------------------------- points
* A reading spans periods of the differential phase p2-p7 after tmeas,
* from its first crossing either way to the crossing 2*periods later, so
* periods may be a half. The phases' slow slopes cross more steadily than
* the buffered main tap.
* Each point's plot is dropped before the next and its readings start at
* zero, so a failed measure leaves no earlier value behind.
.control
let k = 0
while k < length(ictls)
  let band = bands[k]
  let level2 = supply*(floor(band/4) - 2*floor(band/8))
  let level1 = supply*(floor(band/2) - 2*floor(band/4))
  let level0 = supply*(band - 2*floor(band/2))
  let current = ictls[k]
  let step = steps[k]
  let stop = stops[k]
  alter vband2 dc = $&level2
  alter vband1 dc = $&level1
  alter vband0 dc = $&level0
  alter isink dc = $&current
  let offset = offsets[k]
  if offset ne 0
    foreach device $replica_input
      alter @n.xvco.{$device}.nsg13_lv_pmos[delvto] = $&offset
    end
  end
  let t_first = 0
  let t_second = 0
  let ictl_a = 0
  let vbn_v = 0
  tran $&step $&stop 0 $&step
  meas tran t_first when v(p2)=v(p7) cross=1 from=$&from
  meas tran t_second when v(p2)=v(p7) cross=$&last from=$&from
  meas tran ictl_a avg i(vsense) from=$&from to=$&stop
  meas tran vbn_v avg v(xvco.vbn) from=$&from to=$&stop
  echo "point $&k t_first = $&t_first t_second = $&t_second ictl_a = $&ictl_a"
  echo "point $&k vbn_v = $&vbn_v"
  destroy all
  let k = k + 1
end
.endc
.end
