* detector bench: static phase error by a trim search of the reference delay
* ---------------------------------------------------------------------------
* detector.sp: reference trim search for balanced sampler decisions
* ---------------------------------------------------------------------------
* Run from a folder holding header.inc (a corner's models, as written by
* benches/lib/header.py) and cells.inc (the kit's standard cells and the
* cells of ip/), with ngspice -b detector.sp.

.include header.inc
.include cells.inc

* ---------------------------------------------------------------- operating point
.param fvco    = 500e6
.param tvco    = {1 / fvco}
.param tref    = {10 * tvco}
.param duty    = 0.5
.param swing   = 0.48
.param tedge   = {0.25 * tvco}
.param rring   = 2k
.param tphase  = -1.2n
.param release = 0.3n
.param trim    = 0
.param ictl    = 800u

vdd   vdd   0 {vdd}
vss   vss   0 0

* ---------------------------------------------------------------- ring phases
* Trapezoids from vdd down to about vbp, with the ring's 20 to 80% edge of
* 0.15 T, through the symmetric load's output resistance. p(k) lags p0 by
* k T/10, and p(k+5) is the complement of p(k).
*
* B sources draw the same trapezoids as PULSE sources would. Each PULSE corner
* is a breakpoint that cuts the time step, and the twenty corners a period
* cost a third of the run's time points.
*
* The ring starts from rest. Each phase holds its level until the first of
* its own edges at or after time zero (te) and runs on from there, so the
* operating point sees no phase between levels. tphase puts the window's
* lead edge 1.5 ns after the start, which leaves the taps a ring cycle to
* settle. With that edge 1.1 ns after the start, window_middle_ps moved by
* 2.7 ps in one of two samples at typ_1p20V_27C.
.param vlow   = {vdd * (1 - swing)}
.func wrap(t) {t - tvco * floor(t / tvco)}
.func ring(t) {u(t) * max(0, min(1, min(wrap(t) / tedge, (tvco / 2 + tedge - wrap(t)) / tedge)))}
.param tp0    = {tphase + 0 * tvco / 10}
.param tp1    = {tphase + 1 * tvco / 10}
.param tp2    = {tphase + 2 * tvco / 10}
.param tp3    = {tphase + 3 * tvco / 10}
.param tp4    = {tphase + 4 * tvco / 10}
.param te0    = {tp0 - (tvco / 2) * min(0, floor(tp0 / (tvco / 2)))}
.param te1    = {tp1 - (tvco / 2) * min(0, floor(tp1 / (tvco / 2)))}
.param te2    = {tp2 - (tvco / 2) * min(0, floor(tp2 / (tvco / 2)))}
.param te3    = {tp3 - (tvco / 2) * min(0, floor(tp3 / (tvco / 2)))}
.param te4    = {tp4 - (tvco / 2) * min(0, floor(tp4 / (tvco / 2)))}
Bp0 sp0 0 V = vlow + (vdd - vlow) * ring(max(time, te0) - tp0)
Bp1 sp1 0 V = vlow + (vdd - vlow) * ring(max(time, te1) - tp1)
Bp2 sp2 0 V = vlow + (vdd - vlow) * ring(max(time, te2) - tp2)
Bp3 sp3 0 V = vlow + (vdd - vlow) * ring(max(time, te3) - tp3)
Bp4 sp4 0 V = vlow + (vdd - vlow) * ring(max(time, te4) - tp4)
Bp5 sp5 0 V = vdd - (vdd - vlow) * ring(max(time, te0) - tp0)
Bp6 sp6 0 V = vdd - (vdd - vlow) * ring(max(time, te1) - tp1)
Bp7 sp7 0 V = vdd - (vdd - vlow) * ring(max(time, te2) - tp2)
Bp8 sp8 0 V = vdd - (vdd - vlow) * ring(max(time, te3) - tp3)
Bp9 sp9 0 V = vdd - (vdd - vlow) * ring(max(time, te4) - tp4)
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
* trim moves the reference edge against the main edge that the window is
* centred on, the first after the release. The search moves it further with
* alter, from the values that .csparam hands to the control section.
.param delay  = {tphase + 1.42 * tvco}
.param width  = {duty * tref - 100p}
vref  sref 0 pulse(0 {vdd} {delay + trim} 100p 100p {width} {tref})
.csparam ref_high   = {vdd}
.csparam ref_delay  = {delay + trim}
.csparam ref_width  = {width}
.csparam ref_period = {tref}
.csparam supply     = {vdd}
rref  sref ref 50

* ---------------------------------------------------------------- divider state
* The counter is left out. The last flop starts with a one (see the initial
* conditions) and its clear is held off, so the retimers open the window on
* the first lead edge after the release. div_half clears the reference flop
* until the counter's mid-count would.
vrst  srst  0 pwl(0 0 {release} 0 {release + 50p} {vdd})
vnext snext 0 0
vhalf shalf 0 pwl(0 0 {release + 0.4n} 0 {release + 0.45n} {vdd})
Xrst  rst   srst  vdd vss sg13g2_inv_1
Xnext xnext snext vdd vss sg13g2_inv_1
Xhalf div_half shalf vdd vss sg13g2_inv_1
Xfx   vdd vss xnext lag vss x xb dffr
XWx   x  vss cparasitic c=3f
XWxb  xb vss cparasitic c=1f

* ---------------------------------------------------------------- blocks
Xtaps     vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps
Xretime   vdd vss x lead main lag rst div_lead div_main div_lag divider_retime
Xrefbuf   vdd vss ref div_half ref_t ref_c clk_logic refbuf
Xdetector vdd vss ref_t ref_c div_lead div_lag e1 e2 in_window detector
Xpump     vdd vss e1 e2 vss ictl pump
Xsampler  vdd vss e1 e2 div_lag late sampler

* ---------------------------------------------------------------- next stages
* A kit inverter stands for each logic flop's input pin, and one for the
* clock buffer's input on main. cnt carries the gate area of the counter's
* four flop clocks as a fixed load, since the counter is left out.
Xclkin  spine_in main      vdd vss sg13g2_inv_1
Xlate   late_in  late      vdd vss sg13g2_inv_1
Xwin    win_in   in_window vdd vss sg13g2_inv_1
Xfb     fb_in    div_main  vdd vss sg13g2_inv_1
Xlogic  logic_in clk_logic vdd vss sg13g2_inv_2
XLcnt   cnt       vss cparasitic c=17f

* Control node as the oscillator presents it, with a bench sink
XPload  ictl  ictl  vdd vdd sg13_lv_pmos w=128u l=0.26u ng=28
XCctl   ictl  vdd   cap_cmim w=114u l=114u
Isink   vdd   nsink {ictl}
XMsr    nsink nsink vss vss sg13_lv_nmos w=4u l=1u m=8
XMsk    ictl  nsink vss vss sg13_lv_nmos w=4u l=1u m=8

* ---------------------------------------------------------------- wire loads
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
XWdhalf div_half  vss cparasitic c=8f
XWlate  late      vss cparasitic c=10f
XWwin   in_window vss cparasitic c=10f
XWclk   clk_logic vss cparasitic c=20f


* The sampler's capacitors start precharged, as the previous reference cycle
* leaves them. Left to the operating point they would sit wherever their
* switches' leakage puts them, which mismatch moves by tens of millivolts.
.ic v(xsampler.capa)={vdd} v(xsampler.capb)={vdd}
* The sampler's hold pair starts low and the last divider flop high. Left to
* the operating point, the hold pair balances at its midpoint and falls about
* 1.8 ns later at typ_1p20V_27C, at a time the solver sets, and the flop
* would need a lag edge, one more ring cycle, to load its one.
.ic v(xsampler.hq)=0 v(xsampler.hqb)={vdd}
.ic v(xfx.sa)=0 v(xfx.sq)={vdd}
* KLU solves the operating point's gmin steps in about half the time.
.options noopiter klu

* ---------------------------------------------------------------- trim search
* Each run releases the divider and reads the sampler's decision on the
* first window. The first run, at zero trim, finds the reference's offset
* and the second centres the reference on main. A secant through the two
* runs' latch output differences 200 ps after the latch fires, still near
* linear in its input and carrying the latch's own offset, sets the third
* run's trim, unless the two readings give no slope. Where the latch has
* already saturated in either run, as at the fast corner, the secant runs on
* the capacitor difference at the firing edge instead, which misses the
* latch's offset. The search then steps
* from the last run towards the flip, doubling the step from 2 ps, and
* halves the bracket once late and early runs lie within twice the final
* width or the step would leave the bracket. A decision still undecided
* when it is read marks the balance itself and ends the search.
*
* Decisions closer than about 1 ps to the flip are set by the time step's
* error rather than by the circuit, so the secant run stays at least 1 ps
* from the run before it. A search runs at least four times, as the reading
* of its log requires, and where the bracket closes sooner the extra run
* checks the early side one final width beyond it.
*
* Runs after the first move the reference source with alter and keep the
* parsed circuit, so each sample's mismatch is drawn once. Each run ends
* just after the read, whose time the first run fixes, since the ring and
* the divider do not move with the trim. The search state is kept in
* variables, since every tran starts a new plot.
*
* A run whose decision has settled stops there instead, and its decision is
* read at that point: the latch's outputs within a tenth of the supply of
* either rail, late at the matching rail, and the 200 ps latch reading
* taken. div_lag and so the latch's tail stay on to the end of the run, so
* nothing can move the decision after that. ngspice reports each such stop
* on stderr as "doAnalyses: Too many iterations without convergence", though
* no time step failed and a resumed run goes on normally.
.control
set width  = 2.05e-12
set first  = 2e-12
set least  = 1e-12
set most   = 12
set tlatch = 0.2e-9
set linear = 0.6
set tread  = 1.7e-9
set tstop  = 5e-9
set settle = 0.1

set count = 0
set low   = 0
set high  = 0
set has_low  = 0
set has_high = 0
set off_low  = 1
set off_high = 1
set step  = $first
set done  = 0
set high_level = "$&ref_high"
set delay  = "$&ref_delay"
set pwidth = "$&ref_width"
set period = "$&ref_period"
let rail_low  = $settle * $&supply
let rail_high = (1 - $settle) * $&supply
set rail_low  = "$&rail_low"
set rail_high = "$&rail_high"
set tsettle = 0
set next_trim = 0
set trim_last  = 0
set latch_last = 0
set diff_last  = 0
while $count < $most
  let trim = $next_trim
  if $count > 0
    let edge = $delay + trim
    alter @vref[pulse] = [ 0 $high_level $&edge 1e-10 1e-10 $pwidth $period ]
  end
  stop when v(xsampler.ob) < $rail_low when v(xsampler.oa) > $rail_high when v(late) < $rail_low when time > $tsettle
  stop when v(xsampler.oa) < $rail_low when v(xsampler.ob) > $rail_high when v(late) > $rail_high when time > $tsettle
  tran 5p $tstop 0 20p
  let t_end = time[length(time) - 1]
  let supply = v(vdd)[0]
  let level  = 0.5 * supply

  * Levels are marked unread at -9, because a low decision can read a
  * few hundred nanovolts below zero.
  let t_dm = -1
  let t_mn = -1
  let t_rc = -1
  let t_dl = -1
  let t_dg = -1
  let t_rt = -1
  let t_fr = -1
  let dec  = -9
  let latch = -9
  let diff  = -9
  meas tran t_dm when v(div_main)=$&level rise=1
  meas tran t_dl when v(div_lead)=$&level rise=1
  meas tran t_dg when v(div_lag)=$&level rise=1
  meas tran t_rt when v(ref_t)=$&level rise=1
  meas tran t_rc when v(xrefbuf.rclk)=$&level rise=1
  let from = t_dm - 0.9e-9
  meas tran t_mn when v(main)=$&level rise=1 from=$&from
  meas tran t_fr when v(xsampler.fire)=$&level rise=1 from=$&t_dg
  let at = t_dg + $tread
  let at_latch = t_fr + $tlatch
  if at > $tstop or at_latch > $tstop
    echo "detector bench: the run ends before the decision at trim $&trim"
    quit 1
  end

  * settled decision
  if t_end < at_latch
    delete all
    stop when time > $&at_latch
    resume
    let t_end = time[length(time) - 1]
  end
  if t_end < at
    let dec = v(late)[length(time) - 1]
  else
    meas tran dec find v(late) at=$&at
  end
  echo "trim_end $count time = $&t_end"
  let latch_out = v(xsampler.oa) - v(xsampler.ob)
  meas tran latch find latch_out at=$&at_latch
  let held = v(xsampler.capa) - v(xsampler.capb)
  meas tran diff find held at=$&t_fr
  if t_dm < 0 or t_mn < 0 or t_rc < 0 or t_dl < 0 or t_dg < 0 or t_rt < 0 or t_fr < 0 or dec < -2 or latch < -2 or diff < -2
    echo "detector bench: a measure failed at trim $&trim"
    quit 1
  end
  let offset = t_rc - t_mn
  if dec > 0.8 * supply
    let late = 1
    echo "trim_step $count trim = $&trim offset = $&offset late = 1"
  else
    if dec < 0.2 * supply
      let late = 0
      echo "trim_step $count trim = $&trim offset = $&offset late = 0"
    else
      let late = 2
      echo "trim_step $count trim = $&trim offset = $&offset late = undecided"
    end
  end
  echo "trim_latch $count trim = $&trim latch = $&latch"

  * bracket
  if late = 1
    if $has_low = 0 or trim > $low
      set low = "$&trim"
      set off_low = "$&offset"
      set has_low = 1
    end
  end
  if late = 0
    if $has_high = 0 or trim < $high
      set high = "$&trim"
      set off_high = "$&offset"
      set has_high = 1
    end
  end
  if late = 2
    set off_low = "$&offset"
    set off_high = "$&offset"
    set done = 1
  end
  if $has_low = 1 and $has_high = 1
    let spread = $high - $low
    if spread <= $width and $count >= 3
      set done = 1
    end
  end

  * read time and window figures
  if $count = 0
    let tend = at + 0.1e-9
    set tstop = "$&tend"
    let settle_from = at_latch
    set tsettle = "$&settle_from"
    let window = 1e12 * (0.5 * (t_dl + t_dg) - t_dm)
    let skew = 1e12 * ((t_rt - t_rc) - (t_dm - t_mn))
    echo "window_middle_ps = $&window"
    echo "clock_to_output_skew_ps = $&skew"
  end

  * next trim
  let next = $count + 1
  if $done = 1
    set count = "$&next"
    break
  end
  if $count = 0
    let move = trim - offset
    if abs(offset) < 10e-12
      let move = trim - offset - 20e-12
    end
  end
  set secant = 0
  if $count = 1
    let slope = (latch - $latch_last) / (trim - $trim_last)
    let reading = latch
    if abs(latch) > $linear or abs($latch_last) > $linear
      let slope = ($diff_last - diff) / (trim - $trim_last)
      let reading = -diff
    end
    if slope > 0
      let move = trim - reading / slope
      if abs(move - trim) < 100e-12
        set secant = 1
      end
      if abs(move - trim) < $least
        if move > trim
          let move = trim + $least
        else
          let move = trim - $least
        end
      end
    end
  end
  if $count > 0 and $secant = 0
    if late = 1
      let move = trim + $step
    else
      let move = trim - $step
    end
    let double = 2 * $step
    set step = "$&double"
  end
  if $count > 0 and $has_low = 1 and $has_high = 1
    let spread = $high - $low
    if spread <= 2 * $width or move <= $low or move >= $high
      let move = 0.5 * ($low + $high)
    end
    if spread <= $width
      let move = $high + $width
    end
  end
  set trim_last  = "$&trim"
  set latch_last = "$&latch"
  set diff_last  = "$&diff"
  set next_trim  = "$&move"
  set count = "$&next"
  delete all
  destroy all
end

if $done = 0
  echo "detector bench: the search did not close its bracket in $most runs"
  quit 1
end
let off_low  = $off_low
let off_high = $off_high
if off_low > 0.5 or off_high > 0.5
  echo "detector bench: the decision did not change sign inside the bracket"
  quit 1
end
let balance = 1e12 * 0.5 * (off_low + off_high)
let spread  = 1e12 * (off_high - off_low)
echo "phase_error_ps = $&balance"
echo "bracket_ps = $&spread"
.endc

.end
