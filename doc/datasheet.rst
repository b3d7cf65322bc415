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
sg13_lv_pmos, rppd and cap_cmim) and its logic is synthesisable SystemVerilog.

The phase detector is the modified Costas loop of "A Modified Costas Loop for
Clock Recovery and Frequency Synthesis" (Amourah and Geiger, Section 2). The
divided clock is retimed by the lead, main and lag ring phases, which sit two
ring stages (72 degrees) either side of the main output. Two AND mixers open a
window between div_lead and div_lag and split it at the reference edge into an
early pulse e1 and a late pulse e2. Their difference drives a proportional pump
into the ring's control current, so the detector gain is twice that of a plain
pump inside the window and saturates, with the right sign, out to half a
reference period.

The integral path is digital. A sampler integrates e1 and e2 on two capacitors
and decides once per reference cycle which pulse was wider. The decision steps
an accumulator of 8 integer and 10 fractional bits, which sets an 8-bit current
DAC with eight 1/8-LSB cells, one of them dithered by a first-order sigma-delta
modulator. The oscillator is a five-stage ring of symmetric-load cells with a
replica-bias loop (Maneatis, "Low-Jitter Process-Independent DLL and PLL Based
on Self-Biased Techniques") and a 3-bit cap_cmim band bank.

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
     - reference receiver, reference flop set by ref and cleared by div_half
     - schematic
   * - bias
     - rppd-referenced base current with start-up
     - schematic, first cut
   * - idac
     - base current and 8-bit DAC spanning 30% of it, eight 1/8-LSB cells
     - schematic
   * - vco
     - five symmetric-load stages, replica bias, 3-bit band bank
     - schematic
   * - taps
     - differential-to-CMOS converters for lead, main, lag and cnt
     - schematic
   * - divider
     - programmable counter on cnt, retimed by lead, main and lag
     - schematic
   * - detector
     - window mixers and in_window flops
     - schematic
   * - pump
     - proportional pump of I_ctl/8 and the 2/8 acquisition leg
     - schematic
   * - sampler
     - integrating sampler and latch, fired after div_lag
     - schematic
   * - clkbuf
     - inverter chain into the 0.5 pF spine model
     - schematic
   * - dcc, dutydet
     - duty-cycle corrector and detector
     - not designed
   * - logic (rtl/)
     - decision synchronizer, accumulator, sigma-delta DAC driver
     - RTL; sequencer, band search and registers not written

3. Ports
========

The analog top level has the ports below. In simulation the logic runs in
ngspice's d_cosim beside it, so the logic's nets are ports too.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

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
     - bias enable, active low reset
   * - div_rst_n
     - in
     - divider reset, released by the sequencer
   * - spine
     - out
     - clock into the 0.5 pF spine
   * - band2..band0
     - in
     - oscillator band, frequency rises with the code
   * - ndiv3..ndiv0
     - in
     - divide ratio N, 8 to 12
   * - code7..code0, sub7..sub0
     - in
     - DAC code and the eight 1/8-LSB cells
   * - acq
     - in
     - acquisition pump leg enable
   * - clk_logic, late, in_window, div_main
     - out
     - logic clock (inverted reference), sampler decision, lock window flag, feedback clock

4. Performance
==============

The figures below come from the schematic, with the kit's junction areas and
estimated wire loads, at the corners of signoff/nevlock.limits.toml. No figure
comes from an extracted layout yet. Each names the bench and run that made it,
as described in section 5.

The performance table follows. Oscillator figures come from the oscillator
bench in a whole signoff run on a clean clone, made before this release's
changes to the loop bench (the circuits in ip/ have not changed since); loop
figures from the loop bench run on its own at each
corner on the committed sources (make lock-run at typ_1p20V_27C, and
benches/loop.py with the same corner inputs at the other two). Corners not run
are marked so.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
     - Limit
   * - lowest frequency, band 0, code 0 (MHz) (oscillator)
     - 270.9
     - 241.3
     - 331.3
     - at most 400
   * - highest frequency, band 7, code 255 (MHz) (oscillator)
     - 785.0
     - 714.6
     - 906.9
     - at least 600
   * - least band overlap (% of narrower span) (oscillator)
     - 38.3
     - 30.1
     - 43.5
     - at least 10
   * - band span (% of low frequency) (oscillator)
     - 21.6 to 22.2
     - 20.0 to 20.7
     - 21.4 to 22.4
     - -
   * - locked, both runs (1 = yes) (loop: settling and transistor runs)
     - 1
     - 0
     - 1
     - 1
   * - settling time to within 5 ps of a 300 ps step (us) (loop: settling run)
     - 0.400
     - 0.501
     - 0.380
     - at most 0.6 at typ
   * - reference-to-div_main offset in lock, span (ps) (loop: settling run)
     - -18.40, 2.38
     - -22.04, 3.90
     - -19.42, 2.87
     - span under 40
   * - reference spur (dBc) (loop: settling run, spine edges)
     - -55.53
     - -55.43
     - -55.31
     - at most -30
   * - transistor run: count, window, approach, sampler sign (loop: transistor run)
     - 1, 1, 1, 1
     - 1, 1, 1, 0
     - 1, 1, 1, 1
     - all 1
   * - transistor run: lock point (ps), error kept a cycle (loop: transistor run)
     - -38.7, 0.847
     - -90.4, 0.905
     - -21.2, 0.810
     - ratio at most 0.95
   * - transistor lock point less settling run's offset (ps) (loop: both runs)
     - -20.3
     - -68.3
     - -1.8
     - printed only
   * - power at N = 10 and N = 12, corrector excluded (mW) (loop: transistor and 600 MHz runs)
     - 3.652, 3.616
     - 3.151, not run
     - 4.135, not run
     - at most 12 at typ
   * - integral path, residual after a 6 LSB start error (LSB) (loop: acquisition runs)
     - 0.750
     - not run
     - not run
     - at most 1
   * - loop bench CPU time (min) (loop)
     - 123.75
     - 66.04
     - 90.41
     - -

At slow_1p14V_125C the sampler calls late down to -28 ps, outside the
transistor run's 20 ps band, so locked is 0 there; the transistor loop's lock
point also lies 68 ps below the settling run's. Section 5.2 and the
design-failure note on the loop's lock point give the causes found.

doc/plots/tuning.png shows every band's frequency at codes 0, 128 and 255 at
typ_1p20V_27C, from the oscillator bench's --plot option (schematic).
doc/plots/lock_transient.png shows div_main - ref_t in each reference cycle of
the typical-corner settling run of make lock-run above, drawn by the loop
bench's plot function (schematic, behavioural ring and divider fitted to the
transistor ring and divider).

Figures that the specification asks for and that no bench gives yet are listed
in signoff/pending with their reasons: lock at the slow corner, integrated
jitter, static phase error with mismatch, duty cycle after correction, lock
time from reset, proportional bandwidth and peaking, the model's agreement with
the transistor loop, the logic's testbench and the logic's timing.

5. Verification
===============

5.1 Oscillator bench
--------------------

benches/oscillator.py runs bias, idac, vco and taps on transistors, with
kit-inverter loads for the divider and the spine driver, at every band and at
DAC codes 0, 128 and 255. It prints f_low_mhz (band 0, code 0), f_high_mhz
(band 7, code 255) and overlap_pct, the least overlap of adjacent bands as a
share of the narrower band's span, with each band's span and overlap beside
them. A separate run from reset with no kick shows that the ring starts by
itself.

5.2 Loop bench
--------------

A loop of every block on transistors costs about 5 CPU-s per simulated
nanosecond here (1,300 PSP devices), so the loop bench uses the two-run form.
Both runs start from preset codes at N = 10 and a 50 MHz reference with 100 ps
edges behind 50 ohm.

First the bench characterises the corner's transistor ring. The operating
point of bias, idac and pump gives I_ctl at codes 0, 128 and 255, and
transient runs of vco and taps at those currents give the frequency and the
control voltage. The band whose mid-code frequency is nearest 500 MHz is kept.
A power law f = f0 (I/I0)^s and a square-law control load are fitted to it,
and the reference path delay is measured. A short transient of the transistor
vco, taps and divider at the control current for 500 MHz, loaded by the
detector, sampler, reference buffer and spine driver, gives where div_lead,
div_lag and div_half fall relative to div_main, the delay from the main tap to
div_main, and the 20 to 80% rise time of each retimer output.

The settling run replaces vco, taps and divider by a behavioural model with the
fitted law, whose divider outputs follow the ring's phase at those measured
places and with those rise times: the detector's gate delays depend on the
rise time, and the lock point on both. Every other block (refbuf, bias, idac, pump, detector, sampler, clkbuf)
is on transistors and the logic runs in d_cosim. The preset is found by free
runs with the reference held back, to within 1/16 LSB. The run then starts
with the reference 300 ps ahead of div_main and lasts 1 us at the locked gain
of 1/1024 LSB per decision. It is locked when, over its last 0.4 us
(20 reference cycles), three things hold.

* in_window is high at every logic clock edge, half a reference period after
  ref_t.
* The mean spine frequency is within 100 ppm of N times the reference.
* The offset div_main - ref_t varies by less than 40 ps.

settle_us is the time after which the offset stays within 5 ps of its final
mean. spur_dbc is the reference sideband of the spine's rising edges over the
same 0.4 us.

The transistor run has every block on transistors, with its own preset search.
It starts with main about 100 ps late and lasts twelve reference cycles. A
loop this short cannot show the 0.4 us hold of the settling run, so it is
judged on its approach instead. The offsets are fitted to
offset(k) = lock + a r^k, giving the transistor loop's own lock point and the
part r of the error that each cycle keeps. It passes when all of these hold.

* Each feedback period holds exactly N main edges.
* in_window is high at every logic clock edge.
* r is at most 0.95, the fit's rms residual is at most 3 ps, and the last
  offset lies less than half as far from the lock point as the first.
* The sampler calls late in every cycle where main is more than 20 ps late,
  and early in every cycle where it is more than 20 ps early.

power_n10_mw is the supply power over its second half. The bench prints the
transistor loop's lock point and its distance from the settling run's final
offset (lock_point_gap_ps); that distance is printed, not judged.

The preset searches release the divider's reset 40 ns into the run and take
the ring's frequency from the periods just before the first window, after the
control node has settled from the start of oscillation. The transistor ring's
frequency keeps rising slowly after that, by 126 ppm from 40 to 290 ns at
typ_1p20V_27C, which moves the transistor run's own lock point down; the band
bank's floating bottom plates are the likely cause (see the design-failure
note on the loop's lock point).

At the typical corner, where the specification gives power, a third run puts
every block on transistors at N = 12 in the band nearest 600 MHz, with the
reference held back, and gives power_n12_mw. power_mw is the
larger of the two there, and power_n10_mw at the other corners. Neither includes the duty-cycle corrector, which is not
designed, nor the logic.

locked is 1 only when the settling run is locked and the transistor run
passes. The runs go side by side on one thread each. The bench runs at all
three corners in CI.

5.3 Acquisition runs
--------------------

At the typical corner the loop bench also uses the settling run's deck at the
acquisition gain of 1/2 LSB per decision, with the acquisition pump leg on,
from presets 6 LSB above and below the lock code, for 0.5 us each. acquire_residual_lsb is the
larger distance of the final code from the lock code. This run checks the
sign and gain of the integral path from the sampler through the logic into the
DAC on transistors, which the locked-gain runs cannot, since 50 decisions at
1/1024 LSB move the DAC by 0.05 LSB.

5.4 Block benches
-----------------

The block benches below were run outside CI while the blocks were designed.
Their figures are in section 6.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - What it checks
   * - ``make idac-step``
     - the DAC from accumulator value 127 to 129 in 1/64-LSB steps
   * - benches/detector_check.py
     - detector, pump and sampler over the reference phase at 400 and 600 MHz
   * - benches/divider_check.py
     - every N from 8 to 12 at 300 and 750 MHz, and the edge order of the retimers
   * - rtl testbench (Icarus, in ``make test``)
     - gains, saturation, preset, thermometer, sigma-delta mean, synchronizer

6. Block figures
================

The block benches were run once each while the blocks were designed, outside
CI. All figures are from the schematic with estimated wire loads and without
mismatch. They are listed below by block.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Block
     - Figure
     - Run
   * - idac
     - I_base 81.8 uA at code 0, span 30.2%, LSB 96.5 nA; monotonic from 127 to 129 in 1/64-LSB steps with a
       largest step of 0.035 LSB; DNL -0.027 to +0.074 LSB and end-point INL 0 to +2.4 LSB over all codes
     - ``make idac-step``, typ_1p20V_27C
   * - idac
     - largest step 0.040 LSB (slow), 0.030 LSB (fast), monotonic at both
     - ``benches/idac_step.py --corner``
   * - bias
     - 18.5, 19.3 and 20.8 uA at -40, 27 and 125 C (typical process); reaches 90% within 6 to 19 ns of rst_n
     - bias start-up runs, three corners
   * - vco, taps
     - vco 1.96 mW and taps 0.42 mW at band 4, code 128; main 2.5 ps from the centre of the lead-lag window
     - oscillator scratch runs, typ_1p20V_27C
   * - pump
     - Ich 0.996, 0.947 and 1.048 of I_ctl/8 at typ, slow and fast; up and down currents within 0.02%
     - benches/detector_check.py
   * - detector
     - gain 1.97 to 1.99 times Ich per unit of time offset inside the window, one sign out to half a reference
       period; in_window from -395 to +400 ps at 400 MHz
     - benches/detector_check.py, three corners
   * - sampler
     - decision flips at -8.1, +1.0 and -14.5 ps (400 MHz) at typ, slow and fast
     - benches/detector_check.py
   * - dffr, divider
     - clock-to-q 103 to 107 ps at typ (147 to 151 slow, 75 to 77 fast); every N from 8 to 12 at 300 and
       750 MHz; retimer spacing 0.198 to 0.201 of a period
     - benches/divider_check.py, three corners
   * - clkbuf
     - 95 and 83 ps rise and fall at the spine's driver end at 600 MHz, 0.67 mW
     - clkbuf transient, typ_1p20V_27C
   * - logic
     - 22,416 checks with no failure, including the decision swept across the clock edge in 50 ps steps
     - rtl testbench in ``make test``

7. Limitations
==============

The release is a schematic first cut. The points below are known and stand in
signoff/pending.

* The fixed-code frequency moves -7% and +12% from 27 C to -40 and 125 C at the
  typical process, so a loop locked at one temperature extreme cannot follow to
  the other within the DAC's span. The bias's temperature slope must be set
  against the ring's.
* The sequencer, band search, lock detection, watchdog and register block are
  not written, so the loop starts from codes that the bench presets.
* The duty-cycle corrector and its detector are not designed.
* No mismatch run, noise estimate, phase-domain model or layout exists yet.
