* detector duty bench: sampler decision against reference phase and duty
* ---------------------------------------------------------------------------
* detector_duty.sp: decisions at one reference phase and duty
* ---------------------------------------------------------------------------
* Run from a folder holding header.inc (a corner's models, as written by
* benches/lib/header.py) and cells.inc (the kit's standard cells and the
* cells of ip/), with ngspice -b detector_duty.sp.

.include header.inc
.include cells.inc

* ---------------------------------------------------------------- operating point
.param fvco    = 500e6
.param tvco    = {1 / fvco}
.param tref    = {10 * tvco}
.param duty    = 0.5
.param phase   = 0
.param swing   = 0.48
.param tedge   = {0.25 * tvco}
.param rring   = 2k
.param tphase  = 0.2n
.param release = 0.3n
.param ictl    = 800u

vdd   vdd   0 {vdd}
vss   vss   0 0

* ---------------------------------------------------------------- ring phases
* Trapezoids from vdd down to about vbp, with the ring's 20 to 80% edge of
* 0.15 T, through the symmetric load's output resistance. p(k) lags p0 by
* k T/10, and p(k+5) is the complement of p(k).
vp0 sp0 0 pulse({vdd*(1-swing)} {vdd} {tphase + 0 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp1 sp1 0 pulse({vdd*(1-swing)} {vdd} {tphase + 1 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp2 sp2 0 pulse({vdd*(1-swing)} {vdd} {tphase + 2 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp3 sp3 0 pulse({vdd*(1-swing)} {vdd} {tphase + 3 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp4 sp4 0 pulse({vdd*(1-swing)} {vdd} {tphase + 4 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp5 sp5 0 pulse({vdd} {vdd*(1-swing)} {tphase + 0 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp6 sp6 0 pulse({vdd} {vdd*(1-swing)} {tphase + 1 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp7 sp7 0 pulse({vdd} {vdd*(1-swing)} {tphase + 2 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp8 sp8 0 pulse({vdd} {vdd*(1-swing)} {tphase + 3 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
vp9 sp9 0 pulse({vdd} {vdd*(1-swing)} {tphase + 4 * tvco / 10} {tedge} {tedge} {tvco / 2 - tedge} {tvco})
rp0 sp0 p0 {rring}
rp1 sp1 p1 {rring}
rp2 sp2 p2 {rring}
rp3 sp3 p3 {rring}
rp4 sp4 p4 {rring}
rp5 sp5 p5 {rring}
rp6 sp6 p6 {rring}
rp7 sp7 p7 {rring}
rp8 sp8 p8 {rring}
rp9 sp9 p9 {rring}
XWp0 p0 vss cparasitic c=8f
XWp1 p1 vss cparasitic c=8f
XWp2 p2 vss cparasitic c=8f
XWp3 p3 vss cparasitic c=8f
XWp4 p4 vss cparasitic c=8f
XWp5 p5 vss cparasitic c=8f
XWp6 p6 vss cparasitic c=8f
XWp7 p7 vss cparasitic c=8f
XWp8 p8 vss cparasitic c=8f
XWp9 p9 vss cparasitic c=8f

* ---------------------------------------------------------------- reference
* anchor is the nominal reference edge that meets a divider main edge, as the
* detector bench centres it, on the main edge that raises div_main. phase
* moves the reference from there and is folded into the first period.
.param anchor = {tphase + 2.42 * tvco}
.param start  = {anchor + phase}
.param delay  = {start - tref * floor(start / tref)}
.param width  = {duty * tref - 100p}
vref  sref 0 pulse(0 {vdd} {delay} 100p 100p {width} {tref})
rref  sref ref 50

* ---------------------------------------------------------------- divider control
* N = 10 on the static ndiv lines, rst_n released through a kit inverter
vrst  srst  0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
Xrst  rst_n srst vdd vss sg13g2_inv_1

* ---------------------------------------------------------------- blocks
Xtaps     vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps
Xdivider  vdd vss cnt lead main lag vdd vss vdd vss rst_n div_lead div_main div_lag div_half divider
Xrefbuf   vdd vss ref div_half ref_t ref_c clk_logic refbuf
Xdetector vdd vss ref_t ref_c div_lead div_lag e1 e2 in_window detector
Xpump     vdd vss e1 e2 vss ictl pump
Xsampler  vdd vss e1 e2 div_lag late sampler

* ---------------------------------------------------------------- next stages
* A kit inverter stands for each logic flop's input pin, and one for the
* clock buffer's input on main.
Xclkin  spine_in main      vdd vss sg13g2_inv_1
Xlate   late_in  late      vdd vss sg13g2_inv_1
Xwin    win_in   in_window vdd vss sg13g2_inv_1
Xfb     fb_in    div_main  vdd vss sg13g2_inv_1
Xlogic  logic_in clk_logic vdd vss sg13g2_inv_2

* Control node as the oscillator presents it, with a bench sink
XPload  ictl  ictl  vdd vdd sg13_lv_pmos w=128u l=0.26u ng=28  $ the ring's reference load
XCctl   ictl  vdd   cap_cmim w=114u l=114u                     $ the control node's pole capacitor
Isink   vdd   nsink {ictl}
XMsr    nsink nsink vss vss sg13_lv_nmos w=4u l=1u m=8            $ bench sink mirror, long for output resistance
XMsk    ictl  nsink vss vss sg13_lv_nmos w=4u l=1u m=8            $ same as its diode

* ---------------------------------------------------------------- wire loads
* div_half's route to the reference flop sits inside the divider.
XWictl  ictl      vss cparasitic c=25f
XWref_t ref_t     vss cparasitic c=8f
XWref_c ref_c     vss cparasitic c=8f
XWe1    e1        vss cparasitic c=10f
XWe2    e2        vss cparasitic c=10f
XWlead  lead      vss cparasitic c=12f
XWmain  main      vss cparasitic c=15f
XWlag   lag       vss cparasitic c=12f
XWcnt   cnt       vss cparasitic c=12f
XWdlead div_lead  vss cparasitic c=12f
XWdmain div_main  vss cparasitic c=15f
XWdlag  div_lag   vss cparasitic c=12f
XWlate  late      vss cparasitic c=10f
XWwin   in_window vss cparasitic c=10f
XWclk   clk_logic vss cparasitic c=20f

* The sampler's capacitors start precharged, as a previous reference cycle
* leaves them.
.ic v(xsampler.capa)={vdd} v(xsampler.capb)={vdd}
.options noopiter

.csparam half_period = {tref / 2}

* ---------------------------------------------------------------- decisions
* div_main first rises about 5 ns after the release, and div_half first
* clears the reference flop about 9 ns later, so the first window's decision
* depends on the flop's state at power-up and is not read. The next two are.
* The reference and the divider share one period, so the reference edge
* that the second window meets gives the offset of both.
.control
set first  = 2
set last   = 3
set tread  = 1.7e-9
set tstop  = 48e-9
set half_period = "$&half_period"

* The step is held to 50 ps, half a reference edge. Only the sign is read
* here, and every phase judged lies 0.2 ns or more outside the window.
tran 5p $tstop 0 50p
let supply = v(vdd)[0]
let level  = 0.5 * supply

* reference offset
let t_dm = -1
let t_mn = -1
let t_rc = -1
meas tran t_dm when v(div_main)=$&level rise=$first
let from = t_dm - 0.9e-9
meas tran t_mn when v(main)=$&level rise=1 from=$&from
let from = t_mn - $half_period
meas tran t_rc when v(xrefbuf.rclk)=$&level rise=1 from=$&from
if t_dm < 0 or t_mn < 0 or t_rc < 0
  echo "detector duty bench: the reference offset could not be measured"
  quit 1
end
let offset = t_rc - t_mn
echo "offset = $&offset"

let k = $first
while k <= $last
  let before = k - 1
  let t_dm = -1
  let t_dl = -1
  let t_dg = -1
  let t_hf = -1
  let t_hp = -1
  let t_fr = -1
  let dec  = -1
  let w1   = -1
  let w2   = -1
  meas tran t_dm when v(div_main)=$&level rise=$&k
  meas tran t_hp when v(div_main)=$&level rise=$&before
  meas tran t_dl when v(div_lead)=$&level rise=$&k
  meas tran t_dg when v(div_lag)=$&level rise=$&k
  meas tran t_hf when v(div_half)=$&level rise=$&before
  meas tran t_fr when v(xsampler.fire)=$&level rise=1 from=$&t_dg
  let at = t_dg + $tread
  let open  = t_dl - 0.5e-9
  let close = t_dg + 0.5e-9
  if t_dm < 0 or t_dl < 0 or t_dg < 0 or t_fr < 0 or at > $tstop
    echo "detector duty bench: window $&k was not read"
    quit 1
  end
  if t_hp < 0 or t_hf < t_hp or t_hf > t_dl
    echo "detector duty bench: div_half did not clear the flop before window $&k"
    quit 1
  end
  meas tran dec find v(late) at=$&at
  meas tran w1 integ v(e1) from=$&open to=$&close
  meas tran w2 integ v(e2) from=$&open to=$&close
  if dec < -0.5 or w1 < -0.5 or w2 < -0.5
    echo "detector duty bench: a measure failed in window $&k"
    quit 1
  end
  let e1_ps = 1e12 * w1 / supply
  let e2_ps = 1e12 * w2 / supply
  if dec > 0.8 * supply
    echo "decision $&k late = 1 e1_ps = $&e1_ps e2_ps = $&e2_ps"
  else
    if dec < 0.2 * supply
      echo "decision $&k late = 0 e1_ps = $&e1_ps e2_ps = $&e2_ps"
    else
      echo "decision $&k late = undecided e1_ps = $&e1_ps e2_ps = $&e2_ps"
    end
  end
  let k = k + 1
end
.endc

.end
