nevlock closed loop on behavioural blocks
* ---------------------------------------------------------------------------
* loop.sp: closed loop at N = 10 from a 300 ps phase step
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- corner and blocks
* Run from a folder holding hdr.inc (header.py typ_1p20V_27C) and the project
* .spiceinit. Each block is one include, so a transistor block from ip/ can
* replace its behavioural line.
.include hdr.inc
.include bias.sp
.include idac.sp
.include vco.sp
.include taps.sp
.include divider.sp
.include refbuf.sp
.include detector.sp
.include pump.sp
.include sampler.sp
.include clkbuf.sp

* ---------------------------------------------------------------- run settings
* ref_rise is the reference pin's first mid-swing crossing. The first div_main
* edge crosses at 24.508 ns and ref_t follows ref by 108 ps, so 24.1 ns puts
* div_main 300 ps late on ref_t. Use 24.7 ns for div_main 300 ps early.
.param ref_rise=24.1n ref_edge=100p
.param preset=128 step={1/1024}

* ---------------------------------------------------------------- supplies and statics
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrstsrc rst_src 0 PWL(0 0 2n 0 2.1n {vdd})
Rrst rst_src rst_n 1k
Vhigh high 0 {vdd}
Vlow low 0 0

* ---------------------------------------------------------------- reference
Vrefsrc ref_src 0 PULSE(0 {vdd} {ref_rise - ref_edge/2} {ref_edge} {ref_edge} {10n - ref_edge} 20n)
Rref ref_src ref 100
XWref ref vss cparasitic c=10f

* ---------------------------------------------------------------- loop
* band 4, ndiv 1010, acq off
Xbias vdd vss rst_n ibias bias
Xidac vdd vss ibias code7 code6 code5 code4 code3 code2 code1 code0
+ sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 ictl idac
Xvco vdd vss ictl high low low p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco
Xtaps vdd vss p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps
Xdivider vdd vss cnt lead main lag high low high low rst_n div_lead div_main div_lag div_half divider
Xrefbuf vdd vss ref div_half ref_t ref_c clk_logic refbuf
Xdetector vdd vss ref_t ref_c div_lead div_lag e1 e2 in_window detector
Xpump vdd vss e1 e2 low ictl pump
Xsampler vdd vss e1 e2 div_lag late sampler
Xclkbuf vdd vss main spine clkbuf

* ---------------------------------------------------------------- accumulator stand-in
* Master and slave sampled states stand in for the accumulator, in LSB. The
* master follows acc + step or acc - step while clk_logic is low and the slave
* copies it while clk_logic is high, so acc moves once per rising edge. late
* reaches it through two flops, as in the logic.
.model acc_bit   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model acc_unit  dac_bridge(out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)
.model acc_level dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model acc_flop  d_dff(clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bit_in    adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

Async_in [clk_logic late] [clock_bit late_bit] acc_bit
Async1 late_bit clock_bit NULL NULL sync1 sync1_b acc_flop
Async2 sync1 clock_bit NULL NULL sync2 sync2_b acc_flop
Async_out [sync2 clock_bit] [decision clock] acc_unit

* The first nanosecond loads the preset, which also fixes the operating point.
Bnext next 0 V=min(max(v(acc) + step*(2*v(decision) - 1), 0), 256 - step)
Bmaster 0 master I=1e-2*(time < 1n ? preset - v(master) : u(0.5 - v(clock))*(v(next) - v(master)))
Cmaster master 0 1p
Bslave 0 acc I=1e-2*(time < 1n ? preset - v(acc) : u(v(clock) - 0.5)*(v(master) - v(acc)))
Cslave acc 0 1p

* ---------------------------------------------------------------- code and sub bits
* q counts 1/1024 LSB. The top three fraction bits are thermometer coded and the
* other seven feed a first-order sigma-delta whose carry drives sub7.
Bq q 0 V=floor(v(acc)*1024 + 0.5)
Bc7 c7 0 V=floor(v(q)/131072) - 2*floor(v(q)/262144)
Bc6 c6 0 V=floor(v(q)/65536) - 2*floor(v(q)/131072)
Bc5 c5 0 V=floor(v(q)/32768) - 2*floor(v(q)/65536)
Bc4 c4 0 V=floor(v(q)/16384) - 2*floor(v(q)/32768)
Bc3 c3 0 V=floor(v(q)/8192) - 2*floor(v(q)/16384)
Bc2 c2 0 V=floor(v(q)/4096) - 2*floor(v(q)/8192)
Bc1 c1 0 V=floor(v(q)/2048) - 2*floor(v(q)/4096)
Bc0 c0 0 V=floor(v(q)/1024) - 2*floor(v(q)/2048)
Beighths eighths 0 V=floor(v(q)/128) - 8*floor(v(q)/1024)
Bs6 s6 0 V=u(v(eighths) - 6.5)
Bs5 s5 0 V=u(v(eighths) - 5.5)
Bs4 s4 0 V=u(v(eighths) - 4.5)
Bs3 s3 0 V=u(v(eighths) - 3.5)
Bs2 s2 0 V=u(v(eighths) - 2.5)
Bs1 s1 0 V=u(v(eighths) - 1.5)
Bs0 s0 0 V=u(v(eighths) - 0.5)
Brest rest 0 V=v(q) - 128*floor(v(q)/128)

Bsum sum 0 V=v(phase) + v(rest)
Bphase_next phase_next 0 V=v(sum) - 128*u(v(sum) - 127.5)
Bphase_master 0 phase_master I=1e-2*(time < 1n ? -v(phase_master) : u(0.5 - v(clock))*(v(phase_next) - v(phase_master)))
Cphase_master phase_master 0 1p
Bphase 0 phase I=1e-2*(time < 1n ? -v(phase) : u(v(clock) - 0.5)*(v(phase_master) - v(phase)))
Cphase phase 0 1p
Bcarry_master 0 carry_master I=1e-2*(time < 1n ? -v(carry_master) : u(0.5 - v(clock))*(u(v(sum) - 127.5) - v(carry_master)))
Ccarry_master carry_master 0 1p
Bcarry 0 s7 I=1e-2*(time < 1n ? -v(s7) : u(v(clock) - 0.5)*(v(carry_master) - v(s7)))
Ccarry s7 0 1p

Abits_in [c7 c6 c5 c4 c3 c2 c1 c0 s7 s6 s5 s4 s3 s2 s1 s0]
+ [c7_bit c6_bit c5_bit c4_bit c3_bit c2_bit c1_bit c0_bit s7_bit s6_bit s5_bit s4_bit s3_bit s2_bit s1_bit s0_bit] bit_in
Abits_out [c7_bit c6_bit c5_bit c4_bit c3_bit c2_bit c1_bit c0_bit s7_bit s6_bit s5_bit s4_bit s3_bit s2_bit s1_bit s0_bit]
+ [code7 code6 code5 code4 code3 code2 code1 code0 sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0] acc_level

* ---------------------------------------------------------------- loads
* The logic's clock and decision inputs, and the lock logic on div_main and in_window.
Cload_clock clk_logic 0 3f
Cload_late late 0 3f
Cload_main div_main 0 3f
Cload_window in_window 0 3f

* ---------------------------------------------------------------- analysis
* An event bridge places an edge at the first time point after its crossing,
* so the 1 ps step limit bounds each flop edge's error at 1 ps. The mixers and
* pump are analog and integrate the pulses exactly. minbreak merges the
* bridges' near-coincident breakpoints, which otherwise stop the run.
.options method=trap minbreak=1e-14
.param stop=2u
.tran 10p {stop} 0 1p

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
rusage all

* ---------------------------------------------------------------- offsets
* One line a reference cycle: div_main against ref_t (flop outputs, delays
* cancel) and the main tap against the reference pin (analog, interpolated).
* A failed meas keeps its old value, so a time that does not advance ends the list.
let k = 1
let last_ref = 0
let last_div = 0
let last_main = 0
echo "cycle t_ref_t_s div_main_minus_ref_t_s main_minus_ref_s" > offsets.txt
while k <= 100
  meas tran tr when v(ref_t)=0.6 rise=$&k
  meas tran td when v(div_main)=0.6 rise=$&k
  meas tran tp when v(ref)=0.6 rise=$&k
  let from = tp - 1e-9
  meas tran tm when v(main)=0.6 rise=1 td=$&from
  if tr <= last_ref | td <= last_div | tm <= last_main
    break
  end
  let last_ref = tr
  let last_div = td
  let last_main = tm
  let offset = td - tr
  let analog = tm - tp
  echo "$&k $&tr $&offset $&analog" >> offsets.txt
  let k = k + 1
end

linearize v(ref) v(ref_t) v(div_main) v(main) v(spine) v(in_window) v(late) v(ictl) v(acc) i(Vdd)
wrdata loop.txt v(ref) v(ref_t) v(div_main) v(main) v(spine) v(in_window) v(late) v(ictl) v(acc) i(Vdd)
quit
.endc
.end
