* ---------------------------------------------------------------------------
* detector.sp: Costas AND mixers and window flops
* ---------------------------------------------------------------------------

.subckt detector vdd vss ref_t ref_c div_lead div_lag e1 e2 in_window

* ---------------------------------------------------------------- inversions
* div_lag and ref_t each pass one identical inverter, so the window's closing
* edge and the end of e1 are delayed alike and the delay cancels in e2 - e1.
* e1 takes its reference level from ref_t for the same reason, and ref_c
* carries only a matching load.
XMlagn  lag_n  div_lag  vss   vss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ input equals the two NAND3 pins on div_lead
XMlagp  lag_n  div_lag  vdd   vdd  sg13_lv_pmos w=6u   l=0.13u ng=1   $ 2x N for equal edges
XMrefn  ref_n  ref_t    vss   vss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ same as lag_n
XMrefp  ref_n  ref_t    vdd   vdd  sg13_lv_pmos w=6u   l=0.13u ng=1   $ same as lag_n

* Matching loads on ref_n and ref_c
XMdrn   vss    ref_n    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ one NAND3 pin, as lag_n sees two
XMdrp   vdd    ref_n    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ one NAND3 pin, as lag_n sees two
XMdcn   vss    ref_c    vss   vss  sg13_lv_nmos w=5.5u l=0.13u ng=1   $ inverter and NAND3 pin, as on ref_t
XMdcp   vdd    ref_c    vdd   vdd  sg13_lv_pmos w=8u   l=0.13u ng=1   $ inverter and NAND3 pin, as on ref_t

* div_lead carries a copy of the sampler's input on div_lag, so the two
* buffered edges see the same load.
XMsln   vss    div_lead vss   vss  sg13_lv_nmos w=0.5u l=0.4u  ng=1   $ sampler firing inverter on div_lag
XMslp   vdd    div_lead vdd   vdd  sg13_lv_pmos w=1u   l=0.4u  ng=1   $ sampler firing inverter on div_lag

* ---------------------------------------------------------------- mixers
* Each pulse opens at the top of its stack and closes at the bottom. Opening
* then discharges only the output, and closing recharges the output and both
* inner nodes, alike in both mixers.
XMe1a   e1_n   div_lead e1x   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ top, opening edge
XMe1b   e1x    lag_n    e1y   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ middle
XMe1c   e1y    ref_n    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ bottom, closing edge
XMe1d   e1_n   div_lead vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ one P near the 3-stack pull-down
XMe1e   e1_n   lag_n    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ pull-up
XMe1f   e1_n   ref_n    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ closing edge
XMe1g   e1     e1_n     vss   vss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ pump, sampler and 10 fF route
XMe1h   e1     e1_n     vdd   vdd  sg13_lv_pmos w=6u   l=0.13u ng=1   $ 2x N for equal edges

XMe2a   e2_n   ref_t    e2x   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ top, opening edge
XMe2b   e2x    div_lead e2y   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ middle
XMe2c   e2y    lag_n    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1   $ bottom, closing edge
XMe2d   e2_n   ref_t    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ same as e1 mixer
XMe2e   e2_n   div_lead vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ same as e1 mixer
XMe2f   e2_n   lag_n    vdd   vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ same as e1 mixer
XMe2g   e2     e2_n     vss   vss  sg13_lv_nmos w=3u   l=0.13u ng=1   $ same as e1 mixer
XMe2h   e2     e2_n     vdd   vdd  sg13_lv_pmos w=6u   l=0.13u ng=1   $ same as e1 mixer

* ---------------------------------------------------------------- window flops
* Both flop clocks are delayed by about the flop's setup time in place, so
* in_window brackets the window itself rather than one shifted early.
XMkan   lead_n  div_lead vss  vss  sg13_lv_nmos w=0.5u l=0.3u  ng=1   $ long L, half the setup delay
XMkap   lead_n  div_lead vdd  vdd  sg13_lv_pmos w=1u   l=0.3u  ng=1   $ long L, half the setup delay
XMkbn   lead_d  lead_n   vss  vss  sg13_lv_nmos w=0.5u l=0.3u  ng=1   $ long L, half the setup delay
XMkbp   lead_d  lead_n   vdd  vdd  sg13_lv_pmos w=1u   l=0.3u  ng=1   $ long L, half the setup delay
XMkcn   lag_nd  div_lag  vss  vss  sg13_lv_nmos w=0.5u l=0.3u  ng=1   $ same as div_lead
XMkcp   lag_nd  div_lag  vdd  vdd  sg13_lv_pmos w=1u   l=0.3u  ng=1   $ same as div_lead
XMkdn   lag_d   lag_nd   vss  vss  sg13_lv_nmos w=0.5u l=0.3u  ng=1   $ same as div_lead
XMkdp   lag_d   lag_nd   vdd  vdd  sg13_lv_pmos w=1u   l=0.3u  ng=1   $ same as div_lead

Xflead  vdd vss ref_t lead_d vss q_lead qb_lead dffr
Xflag   vdd vss ref_t lag_d  vss q_lag  qb_lag  dffr

* in_window = NOR(q_lead, qb_lag)
XMwa    in_window q_lead  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 10 fF route, not timed
XMwb    in_window qb_lag  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 10 fF route, not timed
XMwc    in_window q_lead  inwx vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ stacked pull-up
XMwd    inwx      qb_lag  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1   $ stacked pull-up

.ends detector
