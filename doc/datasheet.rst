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
     - base current and 8-bit DAC spanning 55% of it, eight 1/8-LSB cells, at eight times the first cut's
       current and area (I_ctl 595.7 to 921.7 uA at typ_1p20V_27C, model bench in the whole CI run on
       fd1ccea, schematic), cascoded thick-oxide mirrors at half their first density on ibias
     - schematic
   * - vco
     - five symmetric-load stages with 8 um input pairs, a 128 um reference load on a 19.8 pF control node,
       replica bias with a PMOS amplifier pair and four half cells, 3-bit band bank with held plates
     - drawn (layout/vco.py, 37,324 um2), extracted with capacitance only, in every bench (section 5.1)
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
     - sequencer, band search, DAC preset, lock detection, watchdog, accumulator, sigma-delta, duty-code
       search, registers
     - RTL, routed by the kit's OpenROAD flow (section 4.4)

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
     - asynchronous reset, released synchronously in the logic. Hold low while vdd ramps and for at least
       1 us after vdd is within its range.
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
     - 1/16 LSB for 64 decisions, then 1/512 LSB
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
     - read, write
     - [4:0] duty code, read and written; [5] rail, read: the code is held at 0 or 31 while the detector asks
       beyond it; [6] manual, read and written: 1 holds the written code with no decision; [7] search, read:
       the search after lock is running. A write with [6] at 0 hands the written code to service.
     - 16
   * - 6, 7
     - none
     - reads 0
     -
     - 0

4.3 Duty code
-------------

The logic sets the corrector's code duty[4:0] from the duty detector's
decision slow, which is 1 while the spine's filtered level lies below its
complement's, that is while the duty is under 50%. A higher code lengthens the
spine's high phase, and code 16 is the corrector's middle. The code resets to
16 and holds while the loop is not locked.

One decision is taken every 32 reference cycles (640 ns). A step of the whole
code range then settles through the detector's filters to a tenth of a code,
provided that their slowest time constant is 100 ns or less, which the
detector is built to. The decision enters through a two-flop synchronizer, so
the detector's latch may fire on its own clock.

The detector's latch offset is cancelled by swapping its inputs. The logic
drives the swap line duty_swap, which crosses the latch's inputs after the
filters on every other decision, and reads each swapped decision inverted. The
swap sits after the filters, so it costs no settling time. A 1% duty error
gives 24 mV between the filtered spine and its complement, so a bare latch
with an offset of 10 to 20 mV at one sigma, an estimate for small devices and
not a run, would be off by 0.4 to 0.8% of duty at one sigma and could use
most of the 48 to 52% window at three. The detector's own complement and
filters are not cancelled by the swap and must be matched in their design.

The code is found and held in three steps.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Step
     - Action
   * - search
     - At the first lock after reset or after band search, two binary searches over the five code bits run
       in turn, one on straight and one on swapped decisions, each with its own trial code. Each ends at the
       code where its own threshold lies, and the code is set to the rounded mean of the two, which lies
       within a code of where the duty crosses 50% whatever the latch's offset. The search takes 10
       decisions (6.4 us).
   * - service
     - Decisions are taken in pairs, straight then swapped, at the same code. A pair that agrees moves the
       code one step, and a pair that disagrees leaves it, since the duty then lies inside the latch's offset
       band. A drift of the duty is followed one code a pair (1.28 us).
   * - rail
     - A pair that asks for a step beyond code 0 or 31 holds the code there and sets the rail bit of the
       duty register, which clears at the next pair that does not.

A loss of lock holds the code, and the next lock returns to service without a
new search unless band search has run in between. A write of the duty register
sets the code at once (section 4.2).

Six cases of the logic bench hold the code against a plant whose duty is a
straight line of 0.5% a code, seen through a 100 ns filter by a latch with an
offset of 1.5% of duty (3 codes) and 0.15% of noise (fixed seeds). They cover
a duty low and high at mid-code with the offset of either sign, both rails, a
drift in service and the register, and all passed (``signoff sim
signoff/nevlock.toml logic`` on 4ee0804, RTL in Icarus against the plant, 27
cases). The searches ended 0 and 1 code from the ideal, service held those
codes, a part at 38% or 62% at mid-code ended held at its rail with the rail
bit set, and a drift of 4% was followed in 6 single steps to 2 codes of the
new ideal, inside the offset band. With the code taken from the straight
search alone, the two mid-range cases and the register case failed, and with
the swapped decisions read uninverted all six failed (the six cases on edited
copies of rtl/duty_search.sv of 4ee0804, not committed).

4.4 Layout flow
---------------

The logic goes through the kit's OpenROAD flow (flow/run.sh, ``make flow``)
from synthesis to routing, with every stage repaired against the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and a 5% derate on
cell and net delays. clk_logic is constrained at 50 MHz. div_main is
constrained at 7.8 ns, the ring's highest frequency (932.6 MHz at
fast_1p26V_m40C and -40 C) over 8 with 10% added, since band search visits the
top band. The crossings are declared as follows.

.. list-table::
   :header-rows: 1
   :widths: 34 26 40

   * - Crossing
     - Constraint
     - Reason
   * - feedback count, div_main to clk_logic, and reference count, clk_logic to div_main
     - 7.8 ns at most on each bit, no hold check
     - Gray counts, so one bit in flight at a capture is read as one count either way
   * - late, in_window and slow into their synchronizers
     - false path
     - levels from the analog blocks, each held for several cycles of the clock that reads it
   * - watchdog's acknowledge into div_main
     - false path
     - a handshake level held until the watchdog answers
   * - watchdog's flag to lock, the status register and its synchronizer
     - false path
     - it must drop lock while clk_logic is stopped; the customer reads lock through a synchronizer
   * - rst_n
     - false path
     - asserted at once and released through a synchronizer in each domain
   * - register port
     - 4 ns in and out, from and to the reference's rising edge
     - synchronous to the reference, whose rising edge is the falling edge of clk_logic

The routed figures follow, from ``signoff sim signoff/nevlock.toml flow``
on 4ee0804 (3 threads, on an otherwise idle machine), on the routed layout
with the flow's extracted parasitics. Power is OpenSTA's estimate at the typical Liberty
corner with its default switching activity and both clocks at 50 MHz, as in
lock.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - worst setup slack, slow / fast corner (ns)
     - 1.958 / 4.178
     - at least 0
   * - worst hold slack, slow / fast corner (ns)
     - 0.324 / 0.107
     - at least 0
   * - routing markers, antenna, slew, capacitance and fanout violations
     - 0
     - 0
   * - cells (fill excluded), of them flip-flops
     - 2642, 297
     -
   * - cell area (um2), die (um)
     - 38779, 368 by 368
     -
   * - power (mW)
     - 2.47
     -
   * - flow bench CPU (min)
     - 5.65
     - share of 5

The worst setup path runs from the register port through a change of N into
the sequencer's preset divider, in the half cycle after the reference's rising
edge. The sampler's decision reaches one cell in the routed netlist, the first
flop of its synchronizer, after the flow's input buffer.

5. Performance
==============

The ring (vco) is drawn and every bench simulates its extraction, capacitance
only (section 5.1). The other blocks are schematics with the kit's junction
areas and estimated wire loads, at the corners of signoff/nevlock.limits.toml.
The loop dynamics and jitter come from the phase-domain model, whose
parameters the model bench measures on these netlists at the same corner.
Random jitter is an estimate from the ring's impulse sensitivity and the
devices' noise, because ngspice has no periodic noise analysis and its devices
are silent in transient.

Every figure below comes from one whole .ci/run on a clean clone of commit
047ad79, which ended SIGNOFF OPEN for signoff/nevlock.toml (the duty row open)
and SIGNOFF PASS for signoff/vco.toml in 48.8 minutes on 8 cores with two
sign-off jobs and 121.5 CPU-minutes (spec group 2393 s, faults 399 s). The
pump copies 1/7 of the control current and the locked integral step is 1/512
LSB. The margin is the least distance of a met row's worst figure from its
limit. The performance table follows.

.. list-table::
   :header-rows: 1
   :widths: 30 13 13 13 11 9 11

   * - Figure
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
     - limit
     - margin
     - bench, kind
   * - lowest frequency, band 0, code 0, at -40 / 125 C (MHz)
     - 242.20 / 258.63
     - 212.04 / 224.82
     - 281.01 / 295.97
     - at most 400
     - 104.03
     - oscillator, extracted ring
   * - highest frequency, band 7, code 255, at -40 / 125 C (MHz)
     - 720.08 / 707.24
     - 679.29 / 663.69
     - 772.25 / 746.23
     - at least 600
     - 63.69
     - oscillator, extracted ring
   * - least band overlap at -40 / 125 C (% of narrower span)
     - 73.67 / 70.96
     - 72.63 / 70.24
     - 74.83 / 71.92
     - at least 10
     - 60.24
     - oscillator, extracted ring
   * - supply pushing at band 4, code 128, at -40 / 125 C (% per 100 mV)
     - 0.224 / 0.145
     - 0.290 / 0.169
     - 0.274 / 0.184
     - at most 0.5
     - 0.210
     - oscillator, extracted ring
   * - highest frequency of the ring alone, band 7, code 255, at -40 / 125 C (MHz)
     - 722.1 / 709.1
     - 682.3 / 665.1
     - 775.4 / 747.9
     - at least 600
     - 65.1
     - ring (signoff/vco.toml), extracted
   * - drawn ring's area (um2)
     - 37,324
     -
     -
     - reported
     -
     - vco configuration's LVS
   * - integrated jitter, 10 kHz to 25 MHz (ps rms, estimate)
     - 10.31
     - 11.37
     - 9.28
     - at most 15 at typ (10 stretch)
     - 4.69 (stretch missed by 0.31)
     - model
   * - jitter by source: bias, reference load, replica, pump, DAC, ring (ps rms)
     - 0.73, 5.33, 5.70, 3.09, 2.37, 5.30
     - 0.68, 5.96, 6.00, 3.32, 2.47, 6.20
     - 0.75, 4.79, 5.30, 2.90, 2.19, 4.43
     -
     -
     - model
   * - proportional bandwidth (MHz)
     - 2.101
     - 1.900
     - 2.283
     - 1 to 3
     - 0.717
     - model
   * - whole loop's -3 dB point at 1 / 0.5 sigma, widest over N (MHz)
     - 2.272 / 2.437
     - 2.041 / 2.191
     - 2.446 / 2.603
     - under 3 at 0.5 sigma
     - 0.397
     - model
   * - jitter-transfer peaking, worst at 0.5, 1 and 2 sigma (dB)
     - 0.994
     - 0.988
     - 0.995
     - at most 2
     - 1.005
     - model
   * - lock time from reset, worst over N = 8 to 12 (us)
     - 14.33
     - 14.53
     - 14.43
     - at most 20
     - 5.47
     - model, logic in Icarus
   * - lock time from reset at the other temperature ends, -40 / 125 C (us)
     - 14.55 / 14.55
     - 14.61 /
     - / 14.71
     - at most 20
     - 5.29
     - model, logic in Icarus
   * - lock drops in the 10 us after lock, every lock run
     - 0
     - 0
     - 0
     - 0
     -
     - model, logic in Icarus
   * - DAC line step to 63% at the control node, slowest line, own / other temperatures (ns)
     - 18.74 / 15.31, 25.03
     - 25.17 / 15.44
     - 15.04 / 24.98
     - reported
     -
     - model bench, schematic
   * - temperature ramp headroom from either rail (LSB)
     - 48.03
     - 54.92
     - 58.76
     - at least 16
     - 32.03
     - model
   * - detector gain, measured / ideal (uA/rad)
     - 34.337 / 34.313
     - 30.995 / 30.609
     - 37.640 / 37.614
     - reported
     -
     - model bench, schematic
   * - pump's unit step over the control current, late / early pulse
     - 0.1416 / 0.1416
     - 0.1349 / 0.1349
     - 0.1489 / 0.1489
     - 0.125 to 0.1667
     - 0.0099
     - pump, schematic with extracted ring
   * - ring's d ln f/d vbn (1/V)
     - 5.530
     - 3.937
     - 7.001
     - reported
     -
     - model bench, extracted ring
   * - static phase error with mismatch, 3 sigma low / high (ps)
     - -37.4 / 23.4
     - -51.1 / 46.2
     - -38.5 / 13.5
     - within +-150 (+-60 stretch)
     - 98.9 (stretch met)
     - detector, schematic, 10 samples
   * - locked, settling and transistor runs (1 = yes)
     - 1
     - 1
     - 1
     - 1
     -
     - loop, extracted ring
   * - settling time of a 300 ps step to 5 ps (us)
     - 0.340
     - 0.381
     - 0.300
     - at most 0.6 at typ
     - 0.260
     - loop: settling run
   * - reference spur, settling / transistor run (dBc)
     - -54.28 / -43.90
     - -54.46 / -46.75
     - -53.49 / -43.34
     - at most -30
     - 13.34
     - loop: both runs
   * - transistor run: error kept a cycle, fitted lock point (ps)
     - 0.777, -2.8
     - 0.791, -11.0
     - 0.760, -13.2
     - ratio at most 0.95
     - 0.159
     - loop: transistor run
   * - share of the error removed a cycle, model / transistor run
     - 0.219 / 0.223
     - 0.195 / 0.208
     - 0.233 / 0.240
     -
     -
     - loop: model and transistor run
   * - model_error_pct (%)
     - 1.8
     - 6.7
     - 2.9
     - at most 20
     - 13.3
     - loop: model against transistor run
   * - power at N = 10 / N = 12, corrector excluded (mW)
     - 8.342 / 8.420
     - 7.195
     - 9.321
     - at most 12 at typ
     - 3.580
     - loop: transistor and 600 MHz runs
   * - integral path, residual at the acquisition gain (LSB)
     - 0.250
     - not run
     - not run
     - at most 1 at typ
     - 0.750
     - loop: acquisition runs
   * - logic bench cases, failures, reset unknowns
     - 27, 0, 0
     -
     -
     - 0 failures, 0 unknowns
     -
     - logic, model plant at typ
   * - logic flow: setup / hold slack, worse of slow and fast Liberty, 5% derate (ns); violations
     - 1.958 / 0.107; 0
     -
     -
     - at least 0; 0
     - 0.107
     - flow, routed
   * - logic flow: cells, power at 50 MHz (mW)
     - 2642, 2.47
     -
     -
     - reported
     -
     - flow, OpenSTA estimate
   * - bench CPU (min): oscillator (-40 / 125 C), model, detector (10 samples), pump, loop
     - 2.16 / 2.17, 7.12, 3.09, 0.29, 29.37
     - 2.24 / 2.08, 5.02, 4.00, 0.20, 15.58
     - 2.57 / 2.56, 5.50, 2.96, 0.24, 17.88
     -
     -
     -

The drawn ring against its schematic is listed below, at -40 / 125 C for the
oscillator rows. The schematic columns are the whole CI run on fd1ccea
(schematic ring with its estimated wire loads) and the extracted columns the
run above. The extracted columns' settling runs also carry the ring's whole
control capacitor, where the fitted ring had one of its nine capacitors before
(doc/notes/loop-fitted-control-capacitor.md).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - figure
     - typ, schematic
     - typ, extracted
     - slow, schematic
     - slow, extracted
     - fast, schematic
     - fast, extracted
   * - highest frequency (MHz)
     - 823.94 / 802.82
     - 720.08 / 707.24
     - 783.73 / 756.00
     - 679.29 / 663.69
     - 880.23 / 843.16
     - 772.25 / 746.23
   * - lowest frequency (MHz)
     - 248.65 / 265.90
     - 242.20 / 258.63
     - 216.98 / 230.30
     - 212.04 / 224.82
     - 289.29 / 305.07
     - 281.01 / 295.97
   * - least overlap (%)
     - 70.06 / 66.90
     - 73.67 / 70.96
     - 67.59 / 65.73
     - 72.63 / 70.24
     - 71.13 / 67.44
     - 74.83 / 71.92
   * - supply pushing (% per 100 mV)
     - 0.213 / 0.129
     - 0.224 / 0.145
     - 0.043 / 0.064
     - 0.290 / 0.169
     - 0.263 / 0.187
     - 0.274 / 0.184
   * - lock band and code
     - 4, 128.875
     - 5, 112.500
     - 5, 102.875
     - 6, 93.375
     - 3, 131.875
     - 4, 111.000
   * - settling time (us)
     - 0.340
     - 0.340
     - 0.361
     - 0.381
     - 0.300
     - 0.300
   * - spur, settling / transistor run (dBc)
     - -63.86 / -42.48
     - -54.28 / -43.90
     - -55.03 / -45.08
     - -54.46 / -46.75
     - -60.87 / -43.02
     - -53.49 / -43.34
   * - model_error_pct (%)
     - 0.7
     - 1.8
     - 9.3
     - 6.7
     - 4.1
     - 2.9
   * - power at N = 10 (mW)
     - 8.484
     - 8.342
     - 7.268
     - 7.195
     - 9.521
     - 9.321
   * - jitter (ps rms, estimate)
     - 10.15
     - 10.31
     - 10.91
     - 11.37
     - 8.85
     - 9.28

The integrated jitter by source is listed below in ps rms from 10 kHz to 25 MHz
(model estimate). The first column is the whole CI run on 4660a06, before the
noise plan's circuits, on schematic block figures, and the other three come
from the CI run above, with the extracted ring.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Source
     - typ, before
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - bias
     - 73.91
     - 0.73
     - 0.68
     - 0.75
   * - reference load
     - 16.87
     - 5.33
     - 5.96
     - 4.79
   * - replica amplifier and half cell
     - 14.22
     - 5.70
     - 6.00
     - 5.30
   * - pump
     - 10.77
     - 3.09
     - 3.32
     - 2.90
   * - DAC
     - 10.52
     - 2.37
     - 2.47
     - 2.19
   * - ring devices
     - 4.41
     - 5.30
     - 6.20
     - 4.43
   * - bang-bang decisions
     - 2.53
     - 0.74
     - 0.79
     - 0.69
   * - sub-LSB modulator
     - 0.97
     - 1.10
     - 1.04
     - 1.13
   * - total
     - 78.75
     - 10.31
     - 11.37
     - 9.28

The estimate carries a numerical spread of a few percent. The whole CI runs on
8c4bdf5 and 047ad79 differ in their circuits, layout and decks only in the
drawn ring's largest band capacitor, 5 nm lower in the second, which takes 0.02
fF from the coupling between two bank plates and reorders the extracted
netlist's devices. Between them the ring devices' share moved from 4.98 to 5.30
ps at typ_1p20V_27C, 6.22 to 6.20 ps at slow_1p14V_125C and 4.26 to 4.43 ps at
fast_1p26V_m40C, and the total from 10.14 to 10.31, 11.39 to 11.37 and 9.20 to
9.28 ps, while every other source moved by 0.01 ps at most. No run separated
the two changes.

doc/plots/tuning.png shows every band's frequency against DAC code at
typ_1p20V_27C from the oscillator bench's --plot option (schematic, ``make
oscillator``'s plot run on the cells of 69efe37).
doc/plots/lock_transient.png shows div_main - ref_t in each reference cycle of
the typical-corner settling run of ``make lock-run`` on the cells of 69efe37
(schematic, behavioural ring and divider fitted to the transistor ring and
divider).
doc/plots/phase_noise.png shows the output phase noise by source at
typ_1p20V_27C from the model bench of the CI run above (model estimate on
block figures of the schematic blocks and the extracted ring; the run is named
in the plot). doc/plots/vco_layout.png shows the drawn ring (section 5.1).

The ring's frequency at band 4 and code 128 moves with the supply by at most
0.290% per 100 mV at the lock's corners (oscillator bench, runs at the
corner's supply and 50 mV either side at both temperature ends, table above).
The bench also prints the pushing over the 50 mV steps that lie inside the
specification's 1.14 to 1.26 V, which carries no row. The oscillator bench was
run outside CI at six crossings of process, supply, passives and temperature
(``make oscillator-crossing POINT=P CROSSING_TEMP=T SPLIT=1``, schematic, on
the cells of e0193f2, which the CI run above carries unchanged, 4.9 to 5.9
CPU-minutes each). These runs are of the schematic ring; the drawn ring was
not run at the crossings. The split runs move the ring's supply alone, with the bias
and DAC on a supply of their own at the corner's value, and then the bias and
DAC's supply alone. The crossings are listed below, with the pushing in % per
100 mV.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10

   * - Crossing
     - f_low (MHz)
     - f_high (MHz)
     - least overlap (%)
     - pushing
     - ring part
     - bias and DAC part
     - inside 1.14 to 1.26 V
   * - ss, 1.14 V, bcs, -40 C
     - 300.14
     - 953.40
     - 70.77
     - 0.057
     - 0.238
     - -0.209
     - 0.003
   * - ss, 1.14 V, bcs, 125 C
     - 318.17
     - 922.14
     - 68.32
     - 0.250
     - 0.036
     - 0.211
     - 0.114
   * - ff, 1.14 V, bcs, -40 C
     - 288.42
     - 879.09
     - 71.41
     - 0.221
     - 0.102
     - 0.088
     - 0.182
   * - ff, 1.14 V, bcs, 125 C
     - 304.36
     - 840.90
     - 67.61
     - 0.179
     - 0.039
     - 0.131
     - 0.197
   * - ff, 1.26 V, wcs, -40 C
     - 209.94
     - 722.43
     - 67.43
     - 0.325
     - 0.222
     - 0.097
     - 0.365
   * - ff, 1.26 V, wcs, 125 C
     - 218.76
     - 679.91
     - 63.38
     - 0.296
     - 0.138
     - 0.154
     - 0.306

Slow and cold with wcs passives is the slow corner's own -40 C point in the
table above. On the schematic ring the range, the overlap and the pushing hold
at every crossing; the drawn ring was not run at the crossings.
Before the present cells the crossing of ss with bcs passives moved 1.75% and
1.32% per 100 mV at -40 and 125 C, nearly all between 1.09 and 1.14 V. The
split at -40 C gave 2.74% from the ring and -1.10% from the bias and DAC. The
stage tails sat one input-pair Vgs under the supply and fell into triode, and
the bias's PMOS mirror lost its drain voltage. The input pair is now 8 um wide,
the bias's PMOS mirror and the thick-oxide mirrors run at half their former
density, and the branch resistors were set again from a sweep
(doc/notes/supply-crossing.md).

A supply step moves the ring, and the proportional path holds the phase error
where it removes the movement each cycle. That error must stay inside the
window (T_vco/5) less the 105 ps static phase error budget. The largest step
that the loop holds, from the worse pushing of each corner's two temperature
ends and the model's proportional share at the corner's lock point, is listed
below (model on the CI run's block figures, extracted ring). A larger step leaves the window until
the integral path has moved the code.

.. include:: tables/supply_step.rst

5.1 Drawn ring
--------------

The ring (vco) is the one drawn block of this release. layout/vco.py places
the kit's PCells and the decoder's standard cells and draws every wire from
coordinates in the script. The main row holds, from left to right, the replica
amplifier and the reference load, the four replica half cells and the five
stages in the folded order S0, S4, S1, S3, S2, so that no phase wire spans
more than two stages. The replica cells use the stages' own devices and
orientation. Each stage's two bank columns sit above it, their capacitors at
the column's outer edges, and S3 is mirrored so that straps facing each other
across a column boundary carry phases 36 or 72 degrees apart. The ten phase
wires are drawn equally long, 0.2 um wide on Metal4 and Metal5 in turn. The
control node's nine capacitors and XCB lie in two rows under the block, away
from the phase wires. Substrate and well strips run along the row, shorted
dummies stand at both ends, and every port is labelled on metal in the top
cell. doc/plots/vco_layout.png shows the layout (generated from the GDS by
layout/plot.py).

The drawn ring has no DRC error in the kit's deck and matches its schematic in
LVS. That deck, as the sign-off runs it here, does not report the wide-line
spacing rule Mn.e (kit layout rules, section 5.17) between two wide Metal5
plates 0.235 um apart over their width (a layout with the bank's plates so
placed gave no error), because KLayout's default shielding drops such pairs in
its check of a metal against its own wide part. layout/vco.py keeps the bank's
Metal5 plates 0.24 um apart by construction, and KLayout's separation check
without shielding, of Metal1 to Metal5 against their parts wider than 0.39 um
at 0.24 um over runs of more than 1 um, found no place on the GDS of d4a86b9 (a
hand run; doc/notes/vco-layout-drc-lvs.md). Its area is 37,324 um2
(vco.area_um2). Each phase carries 20 to 23 fF of extracted wiring
(doc/notes/vco-layout-speed.md). The extraction writes each finger as a device
of its own, and layout/parallel.py merges identical parallel fingers by m for
the models configuration, which reads the same
(doc/notes/vco-extraction-fingers.md).

The vco configuration's ring bench feeds the extracted ring from the schematic
bias and DAC at code 255 in band 7 and loads every phase with the taps. Its
figures in the CI run above, with the schematic with its former estimated wire
loads (8 fF a phase, 40 fF on ictl; hand runs of the same deck on fd1ccea's
cells, doc/notes/vco-layout-speed.md), are listed below in MHz.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - extracted, -40 / 125 C
     - schematic, -40 / 125 C
     - extracted over schematic
   * - typ_1p20V_27C
     - 722.14 / 709.14
     - 827.9 / 805.6
     - 0.87 / 0.88
   * - slow_1p14V_125C
     - 682.27 / 665.06
     - 787.2 / 758.7
     - 0.87 / 0.88
   * - fast_1p26V_m40C
     - 775.41 / 747.91
     - 883.6 / 845.4
     - 0.88 / 0.88

The least margin over the 600 MHz row (drawn_range_high) is 65.1 MHz, at
slow_1p14V_125C and 125 C. The layout's fault (tests/faults/vco_bank_plate_open.patch,
a bank row's bottom plate left off its link) is caught by LVS.

6. Verification
===============

6.1 Benches
-----------

Every bench is a command bench of signoff/nevlock.toml, or for the drawn ring of
signoff/vco.toml, that includes the corner's model header and the blocks'
netlists (the ring's as extracted), prints its figures as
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
       125 C at each corner's process and supply; then band 4 at code 128 at the corner's supply and 50 mV
       either side, supply and input levels together; outside CI, with --split, the same runs with only the
       ring's supply moving and with only the bias and DAC's
     - f_low_mhz, f_high_mhz, overlap_pct, supply_push_pct, supply_push_in_range_pct (no row)
   * - pump
     - bias, idac, vco, taps and an idle pump at band 4 and code 128 set the control current and voltage; three
       more pumps held at that voltage, idle, early and late, give the unit step over the control current
       (operating points only)
     - copy_ratio
   * - model
     - the DAC's current at five codes in transients that take the operating point with the bias filter's
       bypass held closed, and at 125 C let it open and the filter settle for 600 us before the second
       reading; Kvco at five codes of every band at the corner and at codes 0 and 255 of every band at the other
       ends of the temperature range, each DAC line's step at the ring's control node at those temperatures
       (benches/model/dac_step.sp), the pump current, the
       detector gain from a phase sweep of detector and pump, the sampler's threshold, the ring's impulse
       sensitivity from charge kicks and its devices' .noise at the cycle's bias points, the control current's
       .noise at ictl, the replica amplifier's and half cell's .noise at vbn with the ring's d ln f/d vbn from
       threshold offsets of 0 and ±2 mV at the amplifier's input; then the model, which integrates each
       source's simulated spectrum on its own points, and the logic under cocotb against the model's plant,
       with the DAC's measured line steps, for the lock time at each of those temperatures and the lock drops
       in the 10 us after lock
     - jitter_ps and jitter by source, bandwidth_mhz, the whole loop's -3 dB point at 1 and 0.5 sigma,
       peaking_db (worst over N at 0.5, 1 and 2 sigma), lock_time_us, lock_time_ends_us, lock_drops,
       dac_step_t63 at each temperature, ramp_headroom_lsb, detector gains,
       replica sensitivities, the 125 C DAC table with the bypass closed and open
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
     - 27 cocotb cases of the whole logic around the model's plant at typ_1p20V_27C, six of them with a duty
       plant for the duty code, and the Icarus reset test
     - failures, reset_unknowns
   * - flow
     - the kit's OpenROAD flow on the logic, synthesis to routing at the slow and fast Liberty corners, then
       OpenROAD on the routed database with its extracted parasitics
     - setup_slack_ns, hold_slack_ns (worse corner), violations (routing markers, antenna, slew, capacitance
       and fanout violations, and any port that the analog blocks take from the logic but the routed logic
       lacks), power_mw, area_um2, cells and decision_loads (no row)
   * - idac_carries
     - the DAC stepped up and back across every unary carry into the control node's load
     - worst overshoot (LSB), settling (ns) and error from 20 ns after each step (LSB)
   * - ring (signoff/vco.toml)
     - the drawn ring's extraction alone, fed by the schematic bias and DAC at code 255 in band 7, every phase
       loaded by the taps and their next stages, at -40 and 125 C, after the configuration's DRC, LVS and
       extraction
     - f_high_mhz (drawn_range_high), vco.area_um2 from LVS

Besides the specification's rows, signoff/nevlock.toml holds five of the
project's own. The settling row holds a 300 ps step to 5 ps within 0.6 us in the
settling run at typ_1p20V_27C. The integral_acquisition row holds the accumulator
within 1 LSB of the lock code after presets 6 LSB either side of it at the
acquisition gain. The whole_loop_bandwidth row holds the -3 dB point of the whole
loop's jitter transfer, proportional and integral paths together, under 3 MHz at
half the model's own sigma, widest over N = 8 to 12, at every corner. The
pump_copy row holds the pump's unit step between 0.125 and 0.1667 of the control
current, and the supply_pushing row holds the ring's frequency at band 4 and code
128 within 0.5% per 100 mV of supply at both temperature ends of every corner.
The DAC carry bench and the DAC step bench read operating points with the bias
filter's bypass open, and so does the control current's .noise, which always
solves its own operating point. Held and open operating points agree within
0.04% at typ_1p20V_27C and at fast_1p26V_m40C and 125 C (``make bias-filter``).

The specification's closed loop on transistors would cost about 1.7 CPU-s per
simulated nanosecond (the transistor run's 7.1 to 8.0 CPU-minutes for about 256 ns,
signoff sim loop on 76b2714, schematic), so the loop bench uses the specification's two-run form.
The transistor run's ring and divider run free until 50 ns. Its deck then reads
the last divider period and starts the reference so that the next feedback
edge falls 250 ps late, the pulse starting half its 100 ps edge early so that
its source crosses half supply on time. The fitted lock point lies within
25 ps of zero at the three corners (-4.0, -18.6 and -23.2 ps at typ, slow and
fast, whole CI run on 69efe37, schematic), so the run starts a step of about 180 ps or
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

Four planted faults come with the parts they test. Each is a patch applied by
the sign-off to a copy of the project, and one of them moves a row of the
model. In the CI run of section 5 every one was caught: the pump's copy read
0.074, 0.071 and 0.077, the bias bypass's jitter 66.0 ps, the logic bench
failed, and the layout's LVS failed.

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
   * - tests/faults/bias_bypass_swapped.patch
     - the gate lines of the bias filter's bypass swapped, so the filter is shorted in service
     - jitter (model bench at typ_1p20V_27C, the one corner where the row is judged)
   * - tests/faults/vco_bank_plate_open.patch
     - a bank row's bottom plate left off its Metal5 link in layout/vco.py, so the plate floats
     - LVS of signoff/vco.toml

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
     - I_ctl 596.1, 761.8 and 921.6 uA at codes 0, 128 and 255 (span 54.8% of the base current); monotonic
       from 127 to 129 in 1/64-LSB steps with a largest step of 0.038 LSB; bias and idac draw 82.9 and
       1362.7 uA besides the control current at code 128
     - ``make idac-step`` and ``make bias-filter``, typ_1p20V_27C
   * - idac
     - across the unary carries, worst overshoot 0.38 LSB (typ), 0.03 LSB (slow), 0.94 LSB (fast); largest
       error from 20 ns after the step 0.39 LSB (typ, 160 to 159), 0.81 LSB (slow, 223 to 224), 0.51 LSB
       (fast, 63 to 64), against 1/4 LSB
     - ``make idac-carries``, three corners, on the cells of 69efe37
   * - bias
     - filter corner 1947 Hz (typ) and 2310 Hz (fast, 125 C); drop across the filter resistor 0.0001 and
       -0.041 mV; bypass opens 1.57 and 1.69 us after the reference starts, moving the control current by
       +0.09 and +0.10%; held and open operating points within 0.04%
     - ``make bias-filter``, typ_1p20V_27C and fast_1p26V_m40C at 125 C
   * - bias, idac, vco, taps
     - fixed-code spread from -40 to 125 C at band 4, code 128: 1.13% (typ), 1.48% (slow), 3.47% (fast),
       3.44% (ff, 1.14 V, bcs), 1.84% (ss, bcs), 4.96% (ff, wcs), against the plan's 4%
     - ``make drift``, each point, on the cells of 69efe37
   * - bias, idac
     - control current at code 128 after rst_n release: 0.40% high 1 us after and 0.09% high 2 us after
       (typ); 2.63% and 0.02% high (slow); 0.12% and 0.12% high (fast); band search starts 2 us after release
     - ``make idac-start``, three corners
   * - vco
     - at 95 uA in band 4 before the control path went to eight times: 497.1, 511.8 and 538.8 MHz at -40,
       27 and 125 C (tt, 1.20 V); +9.3% (ss, 1.14 V) and +7.2% (ff, 1.26 V) over the range
     - oscillator deck with a bench mirror in place of bias and idac
   * - vco
     - 1 us free run at band 4 and 760 uA: drift -101.3 ppm (typ) and +2.1 ppm (slow); off plates 57 to 64 mV
       below vdd; control node pole 51.2, 36.7 and 69.2 MHz (typ, slow, fast); vco 3.33 mA and pump 1.08 mA
       at typ
     - ``make freerun``, typ_1p20V_27C and slow_1p14V_125C; hand runs for the pole and currents
   * - divider
     - div_lead, div_main and div_lag 20 to 80% rise 43.4, 42.0 and 44.3 ps at slow (31.8, 30.6, 32.6 typ;
       24.1, 23.2, 24.1 fast) at 500 MHz, the same within 0.7 ps at 400 and 600 MHz; window middle +1.5,
       +1.1 and +0.8 ps from div_main (slow, typ, fast); counts every N from 8 to 12 at 0.8, 1.0 and 1.1 GHz
       (slow, typ, fast); 0.182 mW at 500 MHz (typ)
     - benches/divider_check.py, three corners, 10 ps step limit, hand runs on 1b10d98, schematic
   * - detector, pump, sampler
     - static phase error with mismatch, mean and 3 sigma over 10 samples: -7.0 +- 30.4 ps (typ),
       -2.5 +- 48.7 ps (slow), -12.5 +- 26.0 ps (fast); without mismatch -5.6, -3.1 and -7.4 ps (earlier
       ``signoff sim ... detector`` runs, pump before eight times)
     - detector bench in the whole CI run on 69efe37 (pump at 1/7 of eight times the control current), three
       corners
   * - detector, pump, sampler
     - sign of the sampler's decision over the reference phase, whole divider at N = 10: right from the
       window out to 9.8 ns trailing and 8.0 ns leading, wrong (early) at 9.0, 9.4 and 9.8 ns leading, the same
       at 30, 50 and 70% duty
     - ``make detector-duty``, typ_1p20V_27C, 16 phases a duty
   * - model
     - detector gain 34.336 uA/rad against an ideal 34.319 uA/rad at a pump copy of 0.1415 of the control
       current (0.1349 slow, 0.1489 fast, pump bench); sampler threshold -7.0 ps
     - model and pump benches, whole CI run on 69efe37
   * - clkbuf
     - spine rise and fall 61.4 and 55.2 ps at the driver end, 67.0 ps at the far end, 0.559 mW at 500 MHz;
       the same figures with the spine inside clkbuf and in the bench deck
     - driver run at 500 MHz, typ_1p20V_27C
   * - logic
     - 21 cases, no failure, and the reset test with no unknown bit; worst lock time 14.57 us over N = 8 to 12
       against the typical plant (model bench); both in the whole CI run on 69efe37. Before the pump's copy and
       the locked step changed, 600 of 600 starts locked over 30, 50 and 70% duty, 100 phases and a 1% preset
       error either way, the slowest in 15.01 us, and a Yosys synthesis gave 258 flops and no latch
     - whole CI run on 69efe37; ``make logic-duty`` on 0848aee, not run again

8. Limitations
==============

The ring is drawn and extracted, and every other block is a schematic. The
points below are known, and those that miss a limit or a review case stand in
signoff/pending.

* The integrated jitter at typ_1p20V_27C is 10.31 ps, within the 15 ps limit
  but 0.31 ps over the 10 ps stretch goal (model bench in the whole CI run
  named in section 5, extracted ring). It was 9.43 ps before the bias's mirrors went to half
  density for the low supply, which raised the bias's and the DAC's shares.
* The whole CI run took 121.5 CPU-minutes on 8 cores, against the 100 that
  CI's plan allows, and the loop bench 62.8 of them against its share of 40.
  One transistor run and one settling run a corner, which its rows need, cost
  about 48 CPU-minutes on this machine alone (doc/notes/loop-bench-cpu.md), so
  the bench cannot meet its share here, and the drawn ring's extraction costs
  more than the schematic ring (doc/notes/vco-extraction-fingers.md).
* The bias and DAC drew 2.65 mW with the control current at typ_1p20V_27C,
  and the pump 1.30 mW, on the cells of 69efe37, against the power plan's 1.2 mW
  for bias and DAC and 1.3 mW for the reference path, detector, pump and
  sampler together. The whole loop draws 8.34 and 8.42 mW at N = 10 and 12
  (section 5), so 3.6 mW remain for the duty-cycle corrector and its detector
  under the 12 mW limit. The DAC's carry steps were not run again on the
  present cells, whose thick-oxide mirrors feed the cell reference.
* The DAC's code step across a unary carry lies up to 0.81 LSB from its final
  value 20 ns after the step (slow_1p14V_125C, ``make idac-carries``,
  schematic), against 1/4 LSB, and overshoots by up to 0.94 LSB at
  fast_1p26V_m40C. The output mirror's pole sets that floor.
* The fixed-code drift from -40 to 125 C is 4.96% at ff with wcs passives,
  over the plan's 4% (``make drift`` on the cells of 69efe37, schematic, not
  run again on the present cells); the model's temperature hold at the lock's
  corners is 44 to 56 LSB against 16.
* The DAC carry bench, the DAC step bench and the control current's .noise take
  their operating points with the bias filter's bypass open. The held and open
  operating points agree within 0.04% (``make bias-filter``).
* With the reference leading by more than about 8.8 ns, the detector and
  sampler call early instead of late at every duty (``make detector-duty``,
  typ_1p20V_27C, schematic), because a reference edge
  inside div_half's one-cycle clear is lost. There is still one stable lock
  point, but while cycles slip the decisions lean towards a lower frequency.
* The band bank's off plates sit 57 to 64 mV below vdd (``make freerun``,
  typ_1p20V_27C and slow_1p14V_125C, schematic), from the holders'
  rectification of the plate's swing, and the 1 us free run at 760 uA drifts
  -101.3 ppm at typ_1p20V_27C, a cause not yet analysed. A switch and shared resistor held them
  within 18 mV (hand runs, schematic, doc/notes/vco-bank-holders.md) but slowed the ring's settling after start-up and band changes
  to 60 to 75 ns, and was withdrawn.
* The logic draws 2.47 mW by the flow's estimate (section 4.4), which the
  loop's transistor power does not include. With it, 1.1 mW of the 12 mW limit
  remain at N = 12 (8.42 mW, section 5) for the duty-cycle corrector and its
  detector.
* The flow bench took 5.65 CPU-minutes against its share of 5 (section 4.4)
  in one run, 4.95 of them in the flow's own stages and the rest in make and
  the flow's scripts between them, and 3.29 in the CI run of section 5, where every
  bench took a third to two thirds less CPU than in the run on 8c4bdf5 with the
  same decks.
  Detailed routing took 3.6 of the 5.65, since its first
  pass over the 2,600 cells leaves 450 to 600 markers, and the passes needed
  to clear them vary from run to run (doc/notes/flow-route-time.md).
* The duty-cycle corrector and its detector are not in the top level, so the
  duty code's search and service have run only against the logic bench's
  plant, and the duty row is open.
* A release of rst_n while vdd ramps fails, because the bias misses its
  precharge and the control current settles through the filter, so band search
  runs on a wrong current.
* Only the ring is drawn; the other blocks carry estimated wire loads. The
  oscillator and loop benches still build their decks in Python rather than
  from deck files that a designer runs by hand.
