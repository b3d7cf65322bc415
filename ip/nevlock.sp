* ---------------------------------------------------------------------------
* nevlock.sp: PLL top level joining the analog blocks
* ---------------------------------------------------------------------------
* The logic (accumulator, sigma-delta, sequencer) is a separate netlist. In
* simulation it runs in d_cosim beside this subcircuit, so its nets are ports.

.subckt nevlock vdd vss ref rst_n div_rst_n spine
+ clk_logic late in_window div_main acq
+ band2 band1 band0 ndiv3 ndiv2 ndiv1 ndiv0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0

* ---------------------------------------------------------------- reference
Xrefbuf   vdd vss ref div_half ref_t ref_c clk_logic refbuf

* ---------------------------------------------------------------- control current
Xbias     vdd vss rst_n ibias bias
Xidac     vdd vss ibias code7 code6 code5 code4 code3 code2 code1 code0
+         sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 ictl idac
Xpump     vdd vss e1 e2 acq ictl pump

* ---------------------------------------------------------------- oscillator and phases
Xvco      vdd vss ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xtaps     vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps

* ---------------------------------------------------------------- divider and detector
Xdivider  vdd vss cnt lead main lag ndiv3 ndiv2 ndiv1 ndiv0 div_rst_n
+         div_lead div_main div_lag div_half divider
Xdetector vdd vss ref_t ref_c div_lead div_lag e1 e2 in_window detector
Xsampler  vdd vss e1 e2 div_lag late sampler

* ---------------------------------------------------------------- output
Xclkbuf   vdd vss main spine clkbuf

* ---------------------------------------------------------------- wire loads
* Estimated routes between blocks, from a floorplan with the ring in the
* middle, the detector row beside the divider and the DAC under the ring.
XWictl    ictl      vss cparasitic c=25f
XWref_t   ref_t     vss cparasitic c=8f
XWref_c   ref_c     vss cparasitic c=8f
XWe1      e1        vss cparasitic c=10f
XWe2      e2        vss cparasitic c=10f
XWlead    lead      vss cparasitic c=12f
XWmain    main      vss cparasitic c=15f
XWlag     lag       vss cparasitic c=12f
XWcnt     cnt       vss cparasitic c=12f
XWdlead   div_lead  vss cparasitic c=12f
XWdmain   div_main  vss cparasitic c=15f
XWdlag    div_lag   vss cparasitic c=12f
XWdhalf   div_half  vss cparasitic c=8f
XWlate    late      vss cparasitic c=10f
XWwin     in_window vss cparasitic c=10f
XWclk     clk_logic vss cparasitic c=20f
XWibias   ibias     vss cparasitic c=15f
.ends nevlock
