.. ---------------------------------------------------------------------------
.. design_review.rst: faults found in the plan, their fixes and tests
.. ---------------------------------------------------------------------------

=============================
nevlock design review record
=============================

1. Plan review
==============

The plan was read by reviewers who had no part in it and who were given only the
requirements and the plan. Each fault below came with a failing case worked
through by hand or in a per-reference-cycle Python model. No circuit had been
simulated at the time. The table gives each fault, its severity, the fix now in
the design and the test or run that covers it. "Planned" means that the covering
run does not exist yet and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A first-order sigma-delta on one 1/8-LSB cell reaches only 1/8 of the gap between codes, so the integral
       path hunts across the rest with a 3.6 to 6.3 MHz limit cycle of 10 to 16 ps rms.
     - high
     - Eight equal 1/8-LSB cells from one unit, seven driven as a thermometer by the top three fractional bits
       and one dithered by the sigma-delta on the rest. The DAC's top three bits are unary.
     - ``make idac-step`` at typ_1p20V_27C without mismatch: monotonic from 127 to 129 in 1/64-LSB steps, largest
       step 0.035 LSB (schematic). The thermometer and the sigma-delta mean are checked in the logic's Icarus
       testbench. Planned: the same step test with mismatch at every corner, and the model's lock run over 16
       targets within one LSB.
   * - DR-2
     - At 1/64 LSB per decision the bang-bang integral path peaks 2.1 to 5.6 dB, worse the quieter the ring.
     - high
     - Pump fraction 1/8. Accumulator of 10 fractional bits with 1/2, 1/16 and 1/1024 LSB per decision.
     - Gains and signs are checked in the Icarus testbench. The pump copies 0.996 of I_ctl/8 at typ_1p20V_27C
       (block bench, schematic). Planned: the model's peaking and bandwidth at each corner and the phase-step
       comparison with transistors.
   * - DR-3
     - A linear bank and a 30% DAC leave 4% overlap between the top bands, and a 32-cycle count can choose a band
       the DAC cannot reach.
     - high
     - Bank cells weighted for equal frequency steps. Band search counts 64 cycles and keeps the nearest centre.
     - The oscillator bench reports every band's span and overlap at all three corners in CI. Planned: the logic
       testbench case with the reference midway between two band centres.
   * - DR-4
     - A constant-gm base current drifts the ring 0.25 to 0.45 %/K, which spends the DAC within 30 K of warm-up.
     - high
     - An rppd-referenced base current whose temperature slope is set against the ring's.
     - First cut only, and not yet met. At the typical process the fixed-code frequency moves -7% and +12% from
       27 C to -40 and 125 C (see SR-1), against the plan's 5%. Planned: a bias slope set against the ring's, the
       same run at every process corner and both crossings, and the model's temperature ramp.
   * - DR-5
     - With the reference's level in the mixers, a 30% reference duty moves the sign change and 15% of starts end
       at a DAC rail.
     - high
     - The reference reaches the detector through a flop set by its rising edge and cleared at the divider's
       mid-count, the same cell as the retimers.
     - Built in refbuf and divider. The detector block bench shows one sign from the window edge out to half a
       reference period at 50% duty. Planned: the detector bench at 30% and 70% duty, and the model and logic
       cases over duty.
   * - DR-6
     - The 2 us transistor loop run can neither settle from the acquisition gain nor fit in 30 minutes.
     - high
     - Start at the locked gain from preset codes. The whole transistor loop was then measured at about 5 CPU-s
       per simulated ns (1,300 PSP devices), so the two-run form replaces it: a settling run with the ring and
       divider behavioural, fitted to the corner's transistor ring and divider, and twelve reference cycles on
       transistors judged by their approach to a lock point.
     - The loop bench in CI at all three corners. The typical and fast corners lock; at the slow corner the sampler's
       balance in the loop lies outside the check's 20 ps band, listed in signoff/pending.
   * - DR-7
     - A whole CI run exceeds 30 minutes on 8 cores.
     - medium
     - Benches share no results, record their CPU time, and the loop bench runs its two runs side by side.
     - Every bench prints cpu_min. The whole CI time is recorded in the datasheet.
   * - DR-8
     - A lost reference stops the logic's clock, so lock stays asserted.
     - medium
     - A watchdog clocked by div_main.
     - Planned with the sequencer. Listed in signoff/pending.
   * - DR-9
     - An asynchronous read of the decision can load mixed accumulator bits, a jump of up to 128 codes.
     - medium
     - A two-flop synchronizer that is the decision's only load.
     - The Icarus testbench moves the decision across the clock edge in 50 ps steps and sees exactly one step
       each time.
   * - DR-10
     - A preset coarser than the proportional hold-in doubles acquisition.
     - medium
     - A second pump leg of 2/8 from the end of the preset until lock.
     - The leg is built in the pump and its static currents are checked in the block bench. Planned: the model's
       lock time over N and the logic check of the switching instants.

2. Second review of the plan
============================

A second reading of the plan and the specification found the cases below. Each
was checked against the design as built, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - ID
     - Case
     - Outcome
     - Action
   * - SR-1
     - A loop locked at one temperature extreme can run out of DAC range at the other, since the band centre may
       sit 6.5% from the target and the fixed-code drift is allowed to reach 5% either way.
     - open
     - Shown. At the typical process and 1.2 V, band 4 at code 128 runs at 461.6, 496.8 and 556.8 MHz at -40,
       27 and 125 C (schematic, the loop bench's characterisation of bias, idac, vco and taps run at each
       temperature). The base current rises 13% over the range and the ring at a fixed current speeds up as
       well, so the drift is +12% and -7% from 27 C, beyond the DAC's reach from any band centre. The bias's
       temperature slope must be reversed against the ring's and the DAC span revisited, with a model run that
       locks at each extreme and drifts to the other. Listed in signoff/pending.
   * - SR-2
     - The 2 us loop run passes with the integral path dead or inverted, because 100 decisions at 1/1024 LSB move
       the DAC by only 0.1 LSB.
     - fixed
     - The transistor run checks that the sampler calls late in every cycle where main is late, and the
       acquisition runs (section 5.3 of the datasheet) start the settling run's deck 6 LSB above and below lock
       at 1/2 LSB per decision with the acquisition leg on. The accumulator must end within 1 LSB of the lock
       code, a row of the project's own (integral_acquisition) at the typical corner.
   * - SR-3
     - Writing a new N through the register port does not restart band search, so the loop cannot reach the new
       frequency.
     - not built
     - The sequencer must clear lock and cal_fail and restart from band search on any write that changes ndiv,
       and its testbench must cover every change of N. Listed in signoff/pending.
   * - SR-4
     - The corrector and detector benches start after the taps, so converter mismatch and edge skew never reach
       them.
     - not built
     - Both benches must be driven through the taps, with mismatch, from ring-like differential phases. Listed
       in signoff/pending.
   * - SR-5
     - Power and duty benches fix no output frequency, so they can pass at 400 MHz and fail at 600 MHz.
     - fixed for power, not built for duty
     - The loop bench adds a transistor run at N = 12 in the band nearest 600 MHz, and power_mw is the larger
       of the N = 10 and N = 12 figures. The corrector's bench must run at N = 12 and check its range at N = 8;
       that rule stands with the duty-cycle row in signoff/pending.
