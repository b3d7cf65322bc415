* ---------------------------------------------------------------------------
* sampler.sp: e1 and e2 width integrator with latch
* ---------------------------------------------------------------------------

.subckt sampler vdd vss e1 e2 div_lag late

* ---------------------------------------------------------------- bias
* The dummy gate sits at vm, one switch Vgs above the tail's gate, so the tail
* stays saturated while the current idles in the dummy.
XRb     vdd    vm     vss  rppd         w=0.5u l=30u  b=0            $ 15 uA at 0.24 V drop
XMbd    vm     vm     nb   vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ sets vm, wide for a low Vgs
XMbb    nb     nb     vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1   $ tail reference, 1 um long to match

* ---------------------------------------------------------------- integrator
* One tail, steered to A by e1, to B by e2 and to the dummy otherwise. Each
* switch takes the current while its gate is above vm, so both widths are
* read at the same threshold.
XMtail  com    nb     vss  vss  sg13_lv_nmos w=2u   l=1u    m=6    $ 6x reference, 90 uA for 1 V/ns, 1 mV a ps of width
XMswa   capa   e1     com  vss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ 5 fF on e1, full steer above vm
XMswb   capb   e2     com  vss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ same as A
XMswd   vdd    vm     com  vss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ same as A
XCa     capa   vss    cap_cmim     w=7.7u l=7.7u                   $ 89 fF, slope sets offset in ps
XCb     capb   vss    cap_cmim     w=7.7u l=7.7u                   $ same as A

* ---------------------------------------------------------------- firing and precharge delays
* The latch fires about 0.3 ns after div_lag rises, once e2 has fallen below
* vm. The capacitors are precharged from then until div_lag has been low for
* about a nanosecond, which also clears the kick of the latch's reset, and
* they float from well before the next window.
XMd1n   d1     div_lag vss vss  sg13_lv_nmos w=0.5u l=0.4u  ng=1   $ long L for delay
XMd1p   d1     div_lag vdd vdd  sg13_lv_pmos w=1u   l=0.4u  ng=1   $ long L for delay
XMd2n   d2     d1     vss  vss  sg13_lv_nmos w=0.5u l=0.4u  ng=1   $ long L for delay
XMd2p   d2     d1     vdd  vdd  sg13_lv_pmos w=1u   l=0.4u  ng=1   $ long L for delay
XMd3n   d3     d2     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ buffer
XMd3p   d3     d2     vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ buffer
XMd4n   fire   d3     vss  vss  sg13_lv_nmos w=1.5u l=0.13u ng=1   $ latch tail and four resets
XMd4p   fire   d3     vdd  vdd  sg13_lv_pmos w=3u   l=0.13u ng=1   $ latch tail and four resets

XMd5n   d5     fire   vss  vss  sg13_lv_nmos w=0.5u l=0.8u  ng=1   $ long L for delay
XMd5p   d5     fire   vdd  vdd  sg13_lv_pmos w=1u   l=0.8u  ng=1   $ long L for delay
XMd6n   d6     d5     vss  vss  sg13_lv_nmos w=0.5u l=0.8u  ng=1   $ long L for delay
XMd6p   d6     d5     vdd  vdd  sg13_lv_pmos w=1u   l=0.8u  ng=1   $ long L for delay
XMd7n   d7     d6     vss  vss  sg13_lv_nmos w=0.5u l=0.8u  ng=1   $ long L for delay
XMd7p   d7     d6     vdd  vdd  sg13_lv_pmos w=1u   l=0.8u  ng=1   $ long L for delay
XMd8n   d8     d7     vss  vss  sg13_lv_nmos w=0.5u l=0.8u  ng=1   $ long L for delay
XMd8p   d8     d7     vdd  vdd  sg13_lv_pmos w=1u   l=0.8u  ng=1   $ long L for delay
XMd9n   pre_n  d8     vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1   $ two precharge gates
XMd9p   pre_n  d8     vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ two precharge gates

XMpa    capa   pre_n  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ 0.15 ns time constant on 89 fF
XMpb    capb   pre_n  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ same as A

* ---------------------------------------------------------------- latch
* oa falls when A is higher, that is when e2 was the wider pulse.
XMlt    tl     fire   vss  vss  sg13_lv_nmos w=4u   l=0.13u ng=1   $ tail switch
XMla    xa     capa   tl   vss  sg13_lv_nmos w=4u   l=0.5u  ng=1   $ 2 um2 pair, 8 mV at 3 sigma
XMlb    xb     capb   tl   vss  sg13_lv_nmos w=4u   l=0.5u  ng=1   $ same as A
XMlc    oa     ob     xa   vss  sg13_lv_nmos w=3u   l=0.26u ng=1   $ cross-coupled N, 0.8 um2 for matching
XMld    ob     oa     xb   vss  sg13_lv_nmos w=3u   l=0.26u ng=1   $ cross-coupled N, 0.8 um2 for matching
XMle    oa     ob     vdd  vdd  sg13_lv_pmos w=3u   l=0.26u ng=1   $ cross-coupled P, 0.8 um2 for matching
XMlf    ob     oa     vdd  vdd  sg13_lv_pmos w=3u   l=0.26u ng=1   $ cross-coupled P, 0.8 um2 for matching
XMlg    oa     fire   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ reset
XMlh    ob     fire   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ reset
XMli    xa     fire   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ reset
XMlj    xb     fire   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ reset

* ---------------------------------------------------------------- hold
* Inverters isolate the latch outputs from the hold pair, whose input
* capacitance depends on its state and would favour the last decision.
XMba    sa     oa     vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ minimum load on oa
XMbb    sa     oa     vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ minimum load on oa
XMbc    sb     ob     vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1   $ same as oa
XMbd    sb     ob     vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1   $ same as oa

* NOR set-reset pair, set when A was higher
XMsa    hq     sb     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum
XMsb    hq     hqb    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum
XMsc    hq     sb     hqx  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ stacked, 2x
XMsd    hqx    hqb    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ stacked, 2x
XMse    hqb    sa     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ same as other side
XMsf    hqb    hq     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ same as other side
XMsg    hqb    sa     hqbx vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ same as other side
XMsh    hqbx   hq     vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ same as other side

* Output, plus a matching gate on hq
XMon    late   hqb    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ flop D and 10 fF route
XMop    late   hqb    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ 2x N
XMqn    hqd    hq     vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ load balance
XMqp    hqd    hq     vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1   $ load balance

.ends sampler
