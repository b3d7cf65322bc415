* ---------------------------------------------------------------------------
* pump.sp: proportional pump mirrored from the control current
* ---------------------------------------------------------------------------
* The legs steer their unit current between ictl and a dummy and never switch
* off. The down direction removes a standing sink of three units (leg A and
* leg A2, which sinks whatever acq is, so acq moves no DC current). Three
* more units, turned round by a PMOS mirror, return that sink into ictl, so
* the pump neither shifts I_ctl nor feeds back on it through the copy. The
* return adds no conductance at ictl, so it takes no share of a pulse.

.subckt pump vdd vss e1 e2 acq ictl

* ---------------------------------------------------------------- copy of I_ctl/7
* The copy is a seventh of the oscillator's 128 um reference load, which is
* drawn as 28 fingers of the copy's 4.57 um finger width for the ratio to hold.
XMcopy  ncopy  ictl   vdd    vdd  sg13_lv_pmos w=18.2857u l=0.26u ng=4  $ fixed 1/7 of the 128 um load
XMmst   ncopy  ncopy  vss    vss  sg13_lv_nmos w=2u   l=4u    m=8    $ Vgs near ictl matches copy Vds, 8 units

* ---------------------------------------------------------------- unit sinks
* One unit is eight 2 by 4 um devices, at the mirror's density.
XMsa    taila  ncopy  vss    vss  sg13_lv_nmos w=2u   l=4u    m=8    $ unit
XMsb    tailb  ncopy  vss    vss  sg13_lv_nmos w=2u   l=4u    m=8    $ unit
XMsa2   taila2 ncopy  vss    vss  sg13_lv_nmos w=2u   l=4u    m=16   $ two units
XMsb2   tailb2 ncopy  vss    vss  sg13_lv_nmos w=2u   l=4u    m=16   $ two units

* ---------------------------------------------------------------- standing sink return
XMsr    nret   ncopy  vss    vss  sg13_lv_nmos w=2u   l=4u    m=24   $ three units, as legs A and A2
XMrd    nret   nret   vdd    vdd  sg13_lv_pmos w=57.6u l=0.6u ng=24  $ return mirror, most of the pump's flicker
XMro    ictl   nret   vdd    vdd  sg13_lv_pmos w=57.6u l=0.6u ng=24  $ saturated down to 0.5 V ictl

* ---------------------------------------------------------------- splitters
* A pair switches where its true and complement gates cross, so both legs of
* a direction see the same crossing and keep equal widths. Every splitter
* gate rises fast and falls slowly, so the crossing is high, one switch
* always conducts, and the tail never collapses. The splitters scale with
* the switches' gates, so the edges keep their rates.
XMi1n   e1c    e1     vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2   $ weak N, slow fall
XMi1p   e1c    e1     vdd    vdd  sg13_lv_pmos w=12u  l=0.13u ng=4   $ strong P, fast rise
XMt1n   e1t    e1c    vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2   $ weak N, slow fall
XMt1p   e1t    e1c    vdd    vdd  sg13_lv_pmos w=12u  l=0.13u ng=4   $ strong P, fast rise
XMi2n   e2c    e2     vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2   $ same as e1 splitter
XMi2p   e2c    e2     vdd    vdd  sg13_lv_pmos w=12u  l=0.13u ng=4   $ same as e1 splitter
XMt2n   e2t    e2c    vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2   $ same as e1 splitter
XMt2p   e2t    e2c    vdd    vdd  sg13_lv_pmos w=12u  l=0.13u ng=4   $ same as e1 splitter

* Acquisition splitters, gated by acq
XMq1n   q1c    e1     q1x    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2   $ weak stacked N, slow fall
XMq1x   q1x    acq    vss    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2   $ weak stacked N, slow fall
XMq1p   q1c    e1     vdd    vdd  sg13_lv_pmos w=16u  l=0.13u ng=4   $ strong P, drives two switch gates
XMq1a   q1c    acq    vdd    vdd  sg13_lv_pmos w=16u  l=0.13u ng=4   $ strong P, drives two switch gates
XMr1n   q1t    q1c    vss    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2   $ weak N, slow fall
XMr1p   q1t    q1c    vdd    vdd  sg13_lv_pmos w=24u  l=0.13u ng=6   $ strong P, drives two switch gates
XMq2n   q2c    e2     q2x    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2   $ same as e1 acquisition splitter
XMq2x   q2x    acq    vss    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2   $ same as e1 acquisition splitter
XMq2p   q2c    e2     vdd    vdd  sg13_lv_pmos w=16u  l=0.13u ng=4   $ same as e1 acquisition splitter
XMq2a   q2c    acq    vdd    vdd  sg13_lv_pmos w=16u  l=0.13u ng=4   $ same as e1 acquisition splitter
XMr2n   q2t    q2c    vss    vss  sg13_lv_nmos w=4.8u l=0.13u ng=2   $ same as e1 acquisition splitter
XMr2p   q2t    q2c    vdd    vdd  sg13_lv_pmos w=24u  l=0.13u ng=6   $ same as e1 acquisition splitter

* ---------------------------------------------------------------- steering pairs
* Leg A sinks from ictl except while e1 is high, leg B only while e2 is high.
* The dummy side returns through a diode at the control node's current
* density, so a tail sees nearly the same drain voltage on either side and
* moves no charge into ictl when it switches.
XMdum   ndum   ndum   vdd    vdd  sg13_lv_pmos w=48u  l=0.26u ng=24  $ three idle units at the load's density
XMai    ictl   e1c    taila  vss  sg13_lv_nmos w=1u   l=0.13u m=8    $ triode at 0.54 V ictl, tail stays saturated
XMad    ndum   e1t    taila  vss  sg13_lv_nmos w=1u   l=0.13u m=8    $ dummy return, same as ictl side
XMbi    ictl   e2t    tailb  vss  sg13_lv_nmos w=1u   l=0.13u m=8    $ same as leg A
XMbd    ndum   e2c    tailb  vss  sg13_lv_nmos w=1u   l=0.13u m=8    $ same as leg A
XMa2i   ictl   q1c    taila2 vss  sg13_lv_nmos w=1u   l=0.13u m=16   $ two units
XMa2d   ndum   q1t    taila2 vss  sg13_lv_nmos w=1u   l=0.13u m=16   $ two units
XMb2i   ictl   q2t    tailb2 vss  sg13_lv_nmos w=1u   l=0.13u m=16   $ two units
XMb2d   ndum   q2c    tailb2 vss  sg13_lv_nmos w=1u   l=0.13u m=16   $ two units

.ends pump
