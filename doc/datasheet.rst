.. ---------------------------------------------------------------------------
.. datasheet.rst: nevlock fabric-clock PLL datasheet
.. ---------------------------------------------------------------------------

==============================================
nevlock 400 to 600 MHz fabric-clock PLL
==============================================

1. Description
==============

nevlock multiplies a 50 MHz reference by N = 8 to 12 and drives a 0.5 pF clock
spine at 400 to 600 MHz. It is built on IHP SG13G2 1.2 V devices (sg13_lv_nmos,
sg13_lv_pmos, rppd and cap_cmim, with thick-oxide PMOS holders in the band
bank and thick-oxide NMOS mirrors on the filtered bias line) and its logic is
synthesisable SystemVerilog.

The phase detector is the modified Costas loop of "A Modified Costas Loop for
Clock Recovery and Frequency Synthesis" (Amourah and Geiger, Section 2). The
divided clock is retimed by the lead, main and lag ring phases, which sit two
ring stages (72 degrees) either side of the main output, and each retimed
output leaves the divider through a buffer of the same size and load. Two AND
mixers open a window between div_lead and div_lag and split it at the reference
edge into an early pulse e1 and a late pulse e2. Their difference drives a
proportional pump of I_ctl/7 into the ring's control current, so the detector
gain is twice that of a plain pump inside the window and saturates with the
right sign out to half a reference period when the reference trails, but only
to about 8.8 ns when it leads (``make detector-duty``, typ_1p20V_27C,
schematic; section 8).

The integral path is digital. A sampler integrates e1 and e2 on two capacitors
and decides once per reference cycle which pulse was wider. The decision steps
an accumulator of 8 integer and 10 fractional bits, which sets an 8-bit current
DAC spanning 54% of the base current, with eight 1/8-LSB cells, one of them
dithered by a first-order sigma-delta modulator. The oscillator is a five-stage
ring of symmetric-load cells with a replica-bias loop (Maneatis, "Low-Jitter
Process-Independent DLL and PLL Based on Self-Biased Techniques") and a 3-bit
cap_cmim band bank of equal frequency steps. A sequencer in the logic finds the
band by counting, presets the DAC, closes the loop at the acquisition gain and
declares lock.

2. Blocks
=========

Each block is one subcircuit under ip/, and ip/nevlock.sp joins them. The
blocks are listed below with their state in this release.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Block
     - Function
     - State
   * - refbuf
     - reference receiver, reference flop set by ref and cleared by div_half, buffered like the retimers
     - schematic
   * - bias
     - rppd-referenced current, a quarter PTAT, set against the ring's temperature slope, with a two-stage
       amplifier; a 40 uA thick-oxide diode whose gate reaches ibias through an rppd and cap_cmim low-pass near
       2 kHz, bypassed in reset and for about 1.6 us after, and precharged in reset
     - schematic
   * - idac
     - base current and 8-bit DAC spanning 54% of it, eight 1/8-LSB cells, at eight times the first cut's
       current and area (I_ctl 596 to 922 uA at typ_1p20V_27C), cascoded thick-oxide mirrors on ibias
     - schematic
   * - vco
     - five symmetric-load stages, a 128 um reference load on a 19.8 pF control node, replica bias with a PMOS
       amplifier pair and four half cells, 3-bit band bank with held plates
     - schematic
   * - taps
     - differential-to-CMOS converters for lead, main, lag and cnt
     - schematic
   * - divider
     - programmable TSPC counter on cnt, retimed by lead, main and lag, with equal output buffers
     - schematic
   * - detector
     - window mixers and in_window flops
     - schematic
   * - pump
     - proportional pump of I_ctl/7 and the 2/7 acquisition leg
     - schematic
   * - sampler
     - integrating sampler (90 uA) and latch, fired after div_lag
     - schematic
   * - clkbuf
     - inverter chain ending at its driver; the spine is the customer's load
     - schematic
   * - dcc, dutydet
     - duty-cycle corrector and detector
     - not designed
   * - logic (rtl/)
     - sequencer, band search, DAC preset, lock detection, watchdog, accumulator, sigma-delta, registers
     - RTL, not yet through the flow

3. Ports
========

The IP's ports are listed below. The analog top level, ip/nevlock.sp, also
brings out the nets between it and the logic, because in simulation the logic
runs beside it in ngspice's d_cosim.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V within 5%
   * - ref
     - in
     - 50 MHz reference
   * - rst_n
     - in
     - asynchronous reset, released synchronously in the logic
   * - spine
     - out
     - clock into the 0.5 pF spine
   * - lock, cal_fail
     - out
     - status
   * - reg_addr[2:0], reg_wdata[7:0], reg_we
     - in
     - register port, in the reference domain
   * - reg_rdata[7:0]
     - out
     - register read data

4. Logic
========

4.1 Sequencer
-------------

The logic runs on clk_logic, the inverted reference. Feedback edges are
counted in the div_main domain by a Gray-coded counter read in the reference
domain. The sequencer's states follow, with the code that the status register
reports.

.. list-table::
   :header-rows: 1
   :widths: 6 14 24 6 26 24

   * - Code
     - State
     - DAC and gain
     - acq
     - Left when
     - Next
   * - 0
     - reset
     - held at 128.0
     - 0
     - 100 cycles (2 us) after reset release, while the DAC current settles
     - band search
   * - 1
     - band search
     - held at 128.0
     - 0
     - three counts of 8 + 64 cycles, binary over the band bits
     - preset
   * - 2
     - preset
     - 64.0, then 192.0, then the interpolated code
     - 0
     - two counts of 8 + 128 cycles
     - acquire
   * - 3
     - acquire
     - 1/2 LSB a decision
     - 1
     - 64 consecutive cycles in window
     - locked
   * - 3, 4
     - acquire, locked
     - as the state
     - as the state
     - a rail held for 32 decisions, or 1024 cycles without lock
     - one band toward the rail and preset again; cal_fail beyond band 0 or 7, or when that band fails too
   * - 4
     - locked
     - 1/16 LSB for 64 decisions, then 1/256 LSB
     - 0
     - in_window lost in 4 of 8 cycles
     - acquire
   * - 5
     - reference lost
     - frozen, lock cleared
     - 0
     - the reference returns
     - band search
   * - 6
     - failed
     - held
     - 0
     - a change of N, or the reference lost and returned
     - band search

Band search keeps the band whose count lies nearest the target in ratio,
since the bands are equal frequency steps. A watchdog clocked by div_main
flags a lost reference after 4 feedback cycles without a reference edge. A
write that changes ndiv clears lock and cal_fail and restarts band search from
any state but reset.

4.2 Registers
-------------

The register block sits in the clk_logic domain. Its map follows.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 50 14

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0
     - ndiv
     - read, write
     - [3:0] N; only 8 to 12 are taken, and a write of the present N changes nothing
     - 10
   * - 1
     - band
     - read
     - [2:0]
     - 4
   * - 2
     - code
     - read
     - [7:0]
     - 128
   * - 3
     - sub
     - read
     - [6:0] thermometer cells, [7] the dithered cell
     - 0
   * - 4
     - status
     - read
     - [0] lock, [1] cal_fail, [2] ref_lost (cleared at the next lock), [6:4] state
     - 0
   * - 5
     - duty
     - reserved, reads 0
     - held for the duty-cycle corrector
     - 0
   * - 6, 7
     - none
     - reads 0
     -
     - 0

5. Performance
==============

The figures below come from the schematic, with the kit's junction areas and
estimated wire loads, at the corners of signoff/nevlock.limits.toml. The loop
dynamics and jitter come from the phase-domain model, whose parameters the
model bench measures on the schematic at the same corner. No figure comes from
an extracted layout yet. Random jitter is an estimate from the ring's impulse
sensitivity and the devices' noise, because ngspice has no periodic noise
analysis and its devices are silent in transient.

Every figure below comes from one whole ``signoff run signoff/nevlock.toml`` in .ci/run on a
clean clone of commit 4660a06, which ended SIGNOFF OPEN in 18.3 minutes on 8 cores with four
sign-off jobs and 88.8 CPU-minutes (spec group 993 s, faults 19 s). The pump copies 1/7 of the control
current and the locked integral step is 1/256 LSB. The performance table follows.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 12 12

   * - Figure
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
     - Limit
     - Bench, kind
   * - lowest frequency, band 0, code 0, at -40 / 125 C (MHz)
     - 249.61 / 254.88
     - 204.05 / 208.74
     - 310.29 / 312.83
     - at most 400
     - oscillator, schematic
   * - highest frequency, band 7, code 255, at -40 / 125 C (MHz)
     - 853.68 / 801.41
     - 744.22 / 704.31
     - 976.46 / 904.77
     - at least 600
     - oscillator, schematic
   * - least band overlap at -40 / 125 C (% of narrower span)
     - 67.28 / 65.08
     - 60.98 / 59.92
     - 69.79 / 66.29
     - at least 10
     - oscillator, schematic
   * - integrated jitter, 10 kHz to 25 MHz (ps rms, estimate)
     - 78.75
     - 100.98
     - 62.39
     - at most 15 at typ
     - model
   * - proportional bandwidth (MHz)
     - 2.103
     - 1.817
     - 2.298
     - 1 to 3
     - model
   * - whole loop's -3 dB point at 1 / 0.5 sigma, widest over N (MHz)
     - 2.142 / 2.180
     - 1.852 / 1.887
     - 2.345 / 2.393
     - under 3 at 0.5 sigma
     - model
   * - jitter-transfer peaking, worst at 0.5, 1 and 2 sigma (dB)
     - 0.295
     - 0.276
     - 0.322
     - at most 2
     - model
   * - lock time from reset, worst over N = 8 to 12 (us)
     - 14.45
     - 14.53
     - 14.29
     - at most 20
     - model, logic in Icarus
   * - temperature ramp headroom from either rail (LSB)
     - 41.32
     - 28.44
     - 35.42
     - at least 16
     - model
   * - detector gain, measured / ideal (uA/rad)
     - 4.390 / 4.384
     - 3.537 / 3.605
     - 5.304 / 5.284
     - reported
     - model bench, schematic
   * - pump's unit step over the control current, late / early pulse
     - 0.1445 / 0.1445
     - 0.1392 / 0.1392
     - 0.1510 / 0.1510
     - 0.125 to 0.1667
     - pump, schematic
   * - static phase error with mismatch, mean and 3 sigma (ps)
     - -11.5 +- 31.0
     - -6.9 +- 48.8
     - -16.7 +- 25.8
     - within +-150 (+-60 stretch)
     - detector, schematic, 10 samples
   * - locked, settling and transistor runs (1 = yes)
     - 1
     - 1
     - 1
     - 1
     - loop, schematic
   * - settling time of a 300 ps step to 5 ps (us)
     - 0.300
     - 0.361
     - 0.280
     - at most 0.6 at typ
     - loop: settling run
   * - reference spur, settling / transistor run (dBc)
     - -53.28 / -44.64
     - -54.27 / -50.02
     - -54.74 / -44.64
     - at most -30
     - loop: both runs
   * - transistor run: error kept a cycle, fitted lock point (ps)
     - 0.779, +5.2
     - 0.816, -66.7
     - 0.760, -15.6
     - ratio at most 0.95
     - loop: transistor run
   * - share of the error removed a cycle, model / transistor run
     - 0.216 / 0.221
     - 0.186 / 0.184
     - 0.240 / 0.240
     -
     - loop: model and transistor run
   * - model_error_pct (%)
     - 2.5
     - 0.8
     - 0.2
     - at most 20
     - loop: model against transistor run
   * - power at N = 10 / N = 12, corrector excluded (mW)
     - 3.915 / 4.234
     - 3.366
     - 4.831
     - at most 12 at typ
     - loop: transistor and 600 MHz runs
   * - integral path, residual at the acquisition gain (LSB)
     - 0.500
     - not run
     - not run
     - at most 1 at typ
     - loop: acquisition runs
   * - logic bench cases, failures, reset unknowns
     - 21, 0, 0
     -
     -
     - 0 failures, 0 unknowns
     - logic, model plant at typ
   * - bench CPU (min): oscillator (two points), model, detector (10 samples), loop
     - 3.09, 3.65, 3.18, 26.37
     - 2.82, 2.75, 3.15, 14.74
     - 2.82, 3.33, 2.82, 17.18
     -
     -
   * - loop bench on the wall (min)
     - 10.78
     - 9.88
     - 11.40
     -
     - loop, whole CI run

The integrated jitter by source is listed below in ps rms from 10 kHz to 25 MHz
(model estimate on schematic block figures). The first column is the same model on
the cells before the pump's copy and the locked step changed, with the pump at
1/8 and the step at 1/1024 LSB (``signoff sim signoff/nevlock.toml model`` on
commit 87be748, typical corner), and the other three come from the CI run above.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Source
     - typ, before
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - bias
     - 85.96
     - 73.91
     - 95.89
     - 57.78
   * - reference load
     - 20.65
     - 16.87
     - 20.85
     - 14.31
   * - replica amplifier and half cell
     - 16.63
     - 14.22
     - 14.82
     - 12.36
   * - pump
     - 12.06
     - 10.77
     - 12.88
     - 9.43
   * - DAC
     - 11.96
     - 10.52
     - 11.64
     - 9.54
   * - ring devices
     - 4.78
     - 4.41
     - 6.20
     - 3.36
   * - bang-bang decisions
     - 1.06
     - 2.53
     - 2.80
     - 2.22
   * - sub-LSB modulator
     - 0.96
     - 0.97
     - 0.83
     - 0.99
   * - total
     - 91.68
     - 78.75
     - 100.98
     - 62.39

doc/plots/tuning.png shows every band's frequency against DAC code at
typ_1p20V_27C from the oscillator bench's --plot option (schematic).
doc/plots/lock_transient.png shows div_main - ref_t in each reference cycle of
the typical-corner settling run of ``make lock-run`` (schematic, behavioural
ring and divider fitted to the transistor ring and divider).
doc/plots/phase_noise.png shows the output phase noise by source at
typ_1p20V_27C from the model bench of the CI run above (model estimate on
schematic block figures; the run is named in the plot).

6. Verification
===============

6.1 Benches
-----------

Every bench is a command bench of signoff/nevlock.toml that includes the
corner's model header and the blocks' netlists, prints its figures as
``name = value`` lines and its CPU time as cpu_min. The benches are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - What it runs
     - Figures
   * - oscillator
     - bias, idac, vco and taps on transistors with the next stages as loads, every band at codes 0 and 255
       (codes 0, 64, 128, 192 and 255 for the tuning plot of ``make oscillator``), once at -40 and once at
       125 C at each corner's process and supply
     - f_low_mhz, f_high_mhz, overlap_pct
   * - pump
     - bias, idac, vco, taps and an idle pump at band 4 and code 128 set the control current and voltage; three
       more pumps held at that voltage, idle, early and late, give the unit step over the control current
       (operating points only)
     - copy_ratio
   * - model
     - Kvco at five codes of every band at the corner and of the bands that bracket 400 to 600 MHz at both
       temperature ends, the pump current, the
       detector gain from a phase sweep of detector and pump, the sampler's threshold, the ring's impulse
       sensitivity from charge kicks and its devices' .noise at the cycle's bias points, the control current's
       .noise at ictl, the replica amplifier's and half cell's .noise at vbn with the ring's d ln f/d vbn from
       threshold offsets of 0 and ±2 mV at the amplifier's input; then the model, which integrates each
       source's simulated spectrum on its own points, and the logic under cocotb against the model's plant
       for the lock time
     - jitter_ps and jitter by source, bandwidth_mhz, the whole loop's -3 dB point at 1 and 0.5 sigma,
       peaking_db (worst over N at 0.5, 1 and 2 sigma), lock_time_us, ramp_headroom_lsb, detector gains,
       replica sensitivities
   * - loop
     - the two-run form: a settling run with ring, taps and divider behavioural, fitted to the corner's
       transistor ring and divider, every other block on transistors and the logic in d_cosim; ten reference
       cycles of the whole transistor loop from near lock; at typ the acquisition runs and a run at N = 12;
       the block figures that the model's phase step reads (the DAC's currents, the ring at the transistor
       run's band and the two model codes either side of its code, the pump and the detector sweep), and the
       model's share of the error removed per cycle from the transistor run's state
     - locked, settle_us, spur_dbc, power_mw, acquire_residual_lsb, transistor_share, model_share,
       model_error_pct
   * - detector
     - ring-like differential phases through the taps, the divider's retimers and buffers, refbuf, detector,
       pump and sampler, with mismatch (10 samples a corner); a secant search of the reference's delay for
       balanced decisions, each run ending once its decision has settled
     - phase_error_ps
   * - logic
     - 21 cocotb cases of the whole logic around the model's plant at typ_1p20V_27C, and the Icarus reset
       test
     - failures, reset_unknowns
   * - idac_carries
     - the DAC stepped up and back across every unary carry into the control node's load
     - worst overshoot (LSB), settling (ns) and error from 20 ns after each step (LSB)

Besides the specification's rows, signoff/nevlock.toml holds three of the
project's own. The settling row holds a 300 ps step to 5 ps within 0.6 us in the
settling run at typ_1p20V_27C. The integral_acquisition row holds the accumulator
within 1 LSB of the lock code after presets 6 LSB either side of it at the
acquisition gain. The whole_loop_bandwidth row holds the -3 dB point of the whole
loop's jitter transfer, proportional and integral paths together, under 3 MHz at
half the model's own sigma, widest over N = 8 to 12, at every corner.

The specification's closed loop on transistors would cost about 1.7 CPU-s per
simulated nanosecond (the transistor run's 7.1 to 8.0 CPU-minutes for about 256 ns,
signoff sim loop on 76b2714, schematic), so the loop bench uses the specification's two-run form.
The transistor run's ring and divider run free until 50 ns. Its deck then reads
the last divider period and starts the reference so that the next feedback
edge falls 250 ps late, the pulse starting half its 100 ps edge early so that
its source crosses half supply on time. The fitted lock point lies within
70 ps of zero at the three corners (+5.2, -66.7 and -15.6 ps, whole CI runs on
e17b4b5 and 4660a06, schematic), so the run starts a step of about 180 ps or
more from it, inside the detector's window of plus or minus 400 ps. The whole
transistor top's decks start the ring from a running ring's state on all ten
phases, and keep ngspice's default truncation tolerance of 7, which ngspice
otherwise lowers to 1 for the whole circuit once the logic's d_cosim device is
in; the oscillator and model benches' ring runs use the same default. The
transistor run is judged on its approach to its
own lock point: the offsets are fitted to offset(k) = lock + a r^k, the count
must be N in every feedback period, in_window must be high at every logic
clock, r must be at most 0.95 with the error at least halved, and the sampler must call late where main
is more than 20 ps late and early where it is more than 20 ps early. The
spur is read from the settling run and from the transistor run's last eight
cycles, and spur_dbc is the larger. The model is compared with the transistor
run on the share of the phase error removed per reference cycle. The model's
share comes from its per-cycle map started from the transistor run's first
offset, with the run's own drift a cycle and the detector sweep between its
points, and model_error_pct is the difference in percent of the transistor
run's share.

6.2 Faults
----------

Two planted faults come with the parts they test. Each is a patch applied by
the sign-off to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/pump_copy_ratio.patch
     - the pump's copy of the control current drawn at the wrong ratio
     - pump_copy (pump bench, a few operating points a corner)
   * - tests/faults/rail_move_backwards.patch
     - the sequencer's rail move in acquisition steps away from the rail
     - logic_bench (logic bench)

7. Block figures
================

The figures below come from the schematic with estimated wire loads, each from
the run named. Most were taken outside CI while the blocks were designed. The
lock times are the model's, with the logic in Icarus against the model's plant.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Block
     - Figure
     - Run
   * - idac
     - span 54.4% of the base current (74.5 to 115.1 uA at the control node), LSB 158.4 nA; monotonic from
       127 to 129 in 1/64-LSB steps with a largest step of 0.033 LSB (0.077 LSB at slow_1p14V_125C); bias and
       idac 0.367 mW
     - ``make idac-step``, typ_1p20V_27C
   * - idac
     - band 4 at codes 0, 128 and 255: 415.2, 498.2 and 573.1 MHz, a reach of -16.7% and +15.0% from mid-code
     - ``benches/drift.py``, typ_1p20V_27C, bias before its last revision
   * - idac
     - across the unary carries, worst overshoot 0.27 LSB (typ), 0.05 LSB (slow), 0.34 LSB (fast); largest
       error from 20 ns after the step 0.36 LSB (typ, 32 to 31), 0.59 LSB (slow, 223 to 224), 0.25 LSB (fast,
       63 to 64), against 1/4 LSB
     - ``make idac-carries``, three corners
   * - bias, idac, vco, taps
     - fixed-code spread from -40 to 125 C at band 4, code 128: 2.25% (typ), 1.60% (slow), 3.97% (fast),
       3.91% (ff, 1.14 V, bcs), 3.03% (ss, bcs), 1.27% (ff, wcs), against the plan's 4%
     - ``make drift``, each point
   * - bias, idac
     - control current at code 128 after rst_n release: 3.8% short 1 us after and 0.08% 2 us after (typ);
       13.3% and 0.82% (slow); 1.6% and -0.15% (fast); band search starts 2 us after release
     - ``make idac-start``, three corners
   * - vco
     - at 95 uA in band 4: 497.1, 511.8 and 538.8 MHz at -40, 27 and 125 C (tt, 1.20 V); +9.3% (ss, 1.14 V)
       and +7.2% (ff, 1.26 V) over the range
     - oscillator deck with a bench mirror in place of bias and idac
   * - vco
     - 1 us free run at band 4 and 95 uA: drift -7.7 ppm (typ) and -27.9 ppm (slow); off plates 58 to 62 mV
       below vdd
     - ``make freerun``, typ_1p20V_27C and slow_1p14V_125C
   * - divider
     - div_lead, div_main and div_lag 20 to 80% rise 43.4, 42.0 and 44.3 ps at slow (31.8, 30.6, 32.6 typ;
       24.1, 23.2, 24.1 fast) at 500 MHz, the same within 0.7 ps at 400 and 600 MHz; window middle +1.5,
       +1.1 and +0.8 ps from div_main (slow, typ, fast); counts every N from 8 to 12 at 0.8, 1.0 and 1.1 GHz
       (slow, typ, fast); 0.182 mW at 500 MHz (typ)
     - benches/divider_check.py, three corners, 10 ps step limit, hand runs on 1b10d98, schematic
   * - detector, pump, sampler
     - static phase error with mismatch, mean and 3 sigma over 10 samples: -11.5 +- 31.0 ps (typ),
       -6.9 +- 48.8 ps (slow), -16.7 +- 25.8 ps (fast); without mismatch -5.6, -3.1 and -7.4 ps (earlier
       ``signoff sim ... detector`` runs)
     - detector bench in the whole CI run on 4660a06 (pump at 1/7), three corners
   * - detector, pump, sampler
     - sign of the sampler's decision over the reference phase, whole divider at N = 10: right from the
       window out to 9.8 ns trailing and 8.0 ns leading, wrong (early) at 9.0, 9.4 and 9.8 ns leading, the same
       at 30, 50 and 70% duty
     - ``make detector-duty``, typ_1p20V_27C, 16 phases a duty
   * - model
     - detector gain 4.390 uA/rad against an ideal 4.384 uA/rad at a pump copy of 0.1445 of the control
       current (0.1392 slow, 0.1510 fast, pump bench); sampler threshold -1 ps
     - model and pump benches, whole CI run on 4660a06
   * - clkbuf
     - spine rise and fall 61.4 and 55.2 ps at the driver end, 67.0 ps at the far end, 0.559 mW at 500 MHz;
       the same figures with the spine inside clkbuf and in the bench deck
     - driver run at 500 MHz, typ_1p20V_27C
   * - logic
     - 21 cases, no failure, and the reset test with no unknown bit; worst lock time 14.45 us over N = 8 to 12
       against the typical plant (model bench); both in the whole CI run on 4660a06. Before the pump's copy and
       the locked step changed, 600 of 600 starts locked over 30, 50 and 70% duty, 100 phases and a 1% preset
       error either way, the slowest in 15.01 us, and a Yosys synthesis gave 258 flops and no latch
     - whole CI run on 4660a06; ``make logic-duty`` on 0848aee, not run again

8. Limitations
==============

The release is a schematic. The points below are known and stand in
signoff/pending.

* The integrated jitter estimate is 79.5 ps rms at typ_1p20V_27C against the
  specification's 15 ps (model bench in the whole CI run named in section 5, model
  on schematic block figures). Flicker of the control current dominates it, most
  of all from the bias's amplifier (74.7 ps), then the ring's reference load
  (17.1 ps), the replica amplifier and half cell (14.3 ps), the pump (10.9 ps)
  and the DAC (10.6 ps). The model now integrates each source's simulated
  spectrum and carries the replica path at vbn, which raised the estimate of the
  cells before the loop's gains changed from 63.2 to 91.7 ps; the pump's copy of
  1/7 and the locked step of 1/256 LSB brought it to 79.5 ps. The noise plan's
  control path, replica and bias filter are not built yet.
* The ring's frequency at a fixed code follows the supply by 4.7 to 5.7% per
  100 mV (drift bench with the supply moved 50 mV either way, schematic),
  because the control current follows vdd. A control current held against the
  supply is part of the noise plan's circuits.
* The DAC's code step across a unary carry still lies up to 0.59 LSB from its
  final value 20 ns after the step (slow_1p14V_125C, ``make idac-carries``,
  schematic), against 1/4 LSB. The
  output mirror's pole sets that floor.
* The fixed-code drift from -40 to 125 C meets the plan's 4% with little
  margin at the fast end (3.97% at ff, 1.26 V and 3.91% at ff, 1.14 V with bcs
  passives; ``make drift``, schematic).
* With the reference leading by more than about 8.8 ns, the detector and
  sampler call early instead of late at every duty (``make detector-duty``,
  typ_1p20V_27C, schematic), because a reference edge
  inside div_half's one-cycle clear is lost. There is still one stable lock
  point, but while cycles slip the decisions lean towards a lower frequency.
* The band bank's off plates sit about 60 mV below vdd (``make freerun``,
  typ_1p20V_27C and slow_1p14V_125C, schematic), from the holders'
  rectification of the plate's swing. A switch and shared resistor held them
  within 18 mV (hand runs, schematic, doc/notes/vco-bank-holders.md) but slowed the ring's settling after start-up and band changes
  to 60 to 75 ns, and was withdrawn.
* The duty-cycle corrector and its detector are not designed, the logic has not
  been through the OpenROAD flow, and the ring is not drawn.
