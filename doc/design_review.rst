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
       targets within one LSB. The model's sigma-delta dither is 0.97 ps rms at typ_1p20V_27C (model bench).
   * - DR-2
     - At 1/64 LSB per decision the bang-bang integral path peaks 2.1 to 5.6 dB, worse the quieter the ring.
     - high
     - Pump fraction 1/8. Accumulator of 10 fractional bits with 1/2, 1/16 and 1/1024 LSB per decision. The
       fraction is now 1/7 and the locked step 1/512 LSB (CR-4, CR-7, NR-3).
     - Gains and signs are checked in the Icarus testbench. The pump copied 0.996 of I_ctl/8 at typ_1p20V_27C
       (block bench, schematic), and copies 0.1445 of I_ctl at 1/7 (pump bench in the CI run on 4660a06). The
       model bench prints bandwidth and peaking at each corner at its own sigma and at 0.5 and 2 times it (at
       most 1.038 dB at 1/7 and 1/512 LSB, whole CI run on fd1ccea), and a seeded per-cycle run of sign
       decisions agrees with
       the describing function within 1 dB in the model's tests. The phase-step comparison with the transistor
       run is the loop bench's model_agreement row.
   * - DR-3
     - A linear bank and a 30% DAC leave 4% overlap between the top bands, and a 32-cycle count can choose a band
       the DAC cannot reach.
     - high
     - Bank cells weighted for equal frequency steps. Band search counts 64 cycles and keeps the nearest centre.
     - The oscillator bench reports every band's span and overlap at both temperature ends of every corner in
       CI. The logic bench's midway case (bands 4 and 5 at N = 10, one feedback edge added or swallowed in the
       last count) presets codes 215 and 55 and locks in 12.1 us against the typical plant.
   * - DR-4
     - A constant-gm base current drifts the ring 0.25 to 0.45 %/K, which spends the DAC within 30 K of warm-up.
     - high
     - An rppd-referenced base current whose temperature slope is set against the ring's.
     - ``make drift`` at every process corner and the crossings gives a spread of 0.61 to 3.68% from -40 to
       125 C (LR-3). The model bench's temperature ramp is the locked row temperature_hold.
   * - DR-5
     - With the reference's level in the mixers, a 30% reference duty moves the sign change and 15% of starts end
       at a DAC rail.
     - high
     - The reference reaches the detector through a flop set by its rising edge and cleared at the divider's
       mid-count, the same cell as the retimers.
     - Built in refbuf and divider. The logic bench locks at 30% duty (N = 12) and 70% duty (N = 8) against
       the typical plant. ``make logic-duty`` starts the logic against the typical plant at 30, 50 and 70% duty,
       100 reference phases each, N from 8 to 12 and a 1% preset error either way: 600 of 600 starts locked,
       the slowest in 15.01 us. ``make detector-duty`` runs the whole divider at N = 10, refbuf, detector, pump
       and sampler over 16 reference phases at 30, 50 and 70% duty (schematic, typ_1p20V_27C, about 92
       CPU-minutes). From the window out to 9.8 ns trailing the decision is early, and from the window out to
       8.0 ns leading it is late. With the reference leading by 9.0, 9.4 and 9.8 ns it is early at every duty,
       because a reference edge inside div_half's one-cycle clear, which ends about 8.8 ns ahead of main, is
       lost. The flip sits at 0.44 T_ref on the leading side, not at T_ref/2, whatever the duty. A clear
       ending on the lead edge before the mid-count gave the owed sign at every phase and duty (commit dd44131)
       but was not kept; tried again on the loop bench's running-ring start, it locked at every corner but set
       the reference flop with no reference edge at odd N at slow_1p14V_125C and 400 MHz
       (doc/notes/detector-duty-flip.md). Not met, listed in signoff/pending
       (dr5_detector_duty); not run at the slow corner.
   * - DR-6
     - The 2 us transistor loop run can neither settle from the acquisition gain nor fit in 30 minutes.
     - high
     - Start at the locked gain from preset codes. The whole transistor loop was then measured at about 5 CPU-s
       per simulated ns (1,300 PSP devices), so the two-run form replaces it: a settling run with the ring and
       divider behavioural, fitted to the corner's transistor ring and divider, and twelve reference cycles on
       transistors judged by their approach to a lock point.
     - The loop bench in CI at all three corners (lock_corners), now with ten transistor cycles from one preset
       run (LR-5).
   * - DR-7
     - A whole CI run exceeds 30 minutes on 8 cores.
     - medium
     - Benches share no results, record their CPU time, and the loop bench runs its two runs side by side.
     - Every bench prints cpu_min. The whole CI time is recorded in the datasheet: 23.1 minutes on 8 cores and 136.6 CPU-minutes on a clean clone of 8f3678c, 42.5 minutes and 217.1 CPU-minutes on e17b4b5 on a slower machine, 18.3 minutes and 88.8 CPU-minutes on 4660a06, and 24.3 minutes and 92.4 CPU-minutes on 69efe37 with the noise plan's circuits (CR-9).
   * - DR-8
     - A lost reference stops the logic's clock, so lock stays asserted.
     - medium
     - A watchdog clocked by div_main.
     - Logic bench: with the reference stopped low or high in lock, lock falls 7 feedback cycles after the last
       reference edge and the accumulator holds; the loop relocks 12.1 us after the reference returns. A reset
       with no reference leaves every output known.
   * - DR-9
     - An asynchronous read of the decision can load mixed accumulator bits, a jump of up to 128 codes.
     - medium
     - A two-flop synchronizer that is the decision's only load.
     - The Icarus testbench moves the decision across the clock edge in 50 ps steps and sees exactly one step
       each time. The logic bench does the same in lock around the plant, and each update matches the decision
       sampled at its edge. The flow bench checks in the routed netlist that the decision reaches the first flop
       of its synchronizer and nothing else.
   * - DR-10
     - A preset coarser than the proportional hold-in doubles acquisition.
     - medium
     - A second pump leg of 2/8 from the end of the preset until lock. The leg is two units of the pump's copy,
       so at a copy of 1/7 it is 2/7 of the control current.
     - The logic bench shows acq falling at the lock edge, 1/16 LSB for 64 decisions, then 1/256, and lock
       after exactly 64 cycles in window. The model bench's lock_time row runs the logic against the corner's
       plant over N = 8 to 12.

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
     - fixed
     - Shown first. At the typical process and 1.2 V, band 4 at code 128 runs at 461.6, 496.8 and 556.8 MHz at -40,
       27 and 125 C (schematic, the loop bench's characterisation of bias, idac, vco and taps run at each
       temperature). The base current rises 13% over the range and the ring at a fixed current speeds up as
       well, so the drift is +12% and -7% from 27 C, beyond the DAC's reach from any band centre. The bias's
       temperature slope must be reversed against the ring's and the DAC span revisited, with a model run that
       locks at each extreme and drifts to the other. Both were done (LR-3, LR-8), and the model bench's
       temperature_hold row judges the ramp at every corner.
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
     - fixed
     - A write that changes ndiv clears lock and cal_fail and restarts band search. The logic bench covers all
       20 changes among N = 8 to 12, which relock in 11.5 to 12.2 us.
   * - SR-4
     - The corrector and detector benches start after the taps, so converter mismatch and edge skew never reach
       them.
     - fixed for the detector, not built for the corrector
     - The detector bench drives ring-like differential phases through the taps, the divider's retimers and
       buffers, refbuf, detector, pump and sampler with mismatch. The corrector's bench must do the same; that
       rule stands with the duty-cycle row in signoff/pending.
   * - SR-5
     - Power and duty benches fix no output frequency, so they can pass at 400 MHz and fail at 600 MHz.
     - fixed for power, not built for duty
     - The loop bench adds a transistor run at N = 12 in the band nearest 600 MHz, and power_mw is the larger
       of the N = 10 and N = 12 figures. The corrector's bench must run at N = 12 and check its range at N = 8;
       that rule stands with the duty-cycle row in signoff/pending.

3. Review of the first closed loop
==================================

The first closed loop (every analog block as first-cut transistors, the integral
logic in d_cosim) was read as landed, with its netlists, benches, notes, pending
list and a whole CI run on a clean clone. The faults below each came with a
failing case. The table gives the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-1
     - The band bank's off bottom plates have no DC path but the switch's junction. In a vco and taps run at
       typ_1p20V_27C they moved from -33 to +49 mV in 0.4 us and the free ring sped up by 126 ppm in 250 ns at
       constant control current.
     - high
     - A thick-oxide PMOS holder, 0.15 by 3 um, from each cell's plate to vdd, gated by the cell's own thermometer line, above 300 kOhm at every corner; the bank was fitted again for 13% steps. A thin-oxide holder's gate capacitance kept off cells half in the ring.
     - ``make freerun``: drift -7.7 ppm at typ_1p20V_27C and -27.9 ppm at slow_1p14V_125C over 1 us, off plates 58 to 62 mV below vdd. The slow drift and the plate level miss their marks and stand in signoff/pending (bank_plate_level). With the ring stopped the off plates sit within 0.2 mV of vdd at typ_1p20V_27C and slow_1p14V_125C, and 58 and 64 mV below it with the ring running (hand runs, schematic), so the offset is the holder's rectification of the plate's swing, not leakage. A thick-oxide switch per cell with a shared rhigh strip per phase held the plates within 18.4 mV (36.2 mV at band 1) and the settled drift within 5 ppm, but its 60 to 75 ns recovery after start-up and band changes put the slow corner's transistor loop run off lock, so it was withdrawn (doc/notes/vco-bank-holders.md).
   * - LR-2
     - At slow_1p14V_125C div_lead and div_lag rise in 161 and 207 ps, the window's middle sits 30 ps after
       div_main, and the transistor loop fails its sign check.
     - high
     - Equal two-stage buffers after the three retimers and after the reference flop, the complements into identical loads, and the reference flop's clock loaded like a retimer clock.
     - benches/divider_check.py at three corners at 400, 500 and 600 MHz with a 10 ps step limit: edges at most 44.3 ps, window middle +1.5 ps from div_main at slow_1p14V_125C. The check first took its step limit as a fiftieth of the period and read the edges up to 63.0 ps at 400 MHz (doc/notes/divider-output-buffers.md). The loop bench's lock_corners row at every corner in CI.
   * - LR-3
     - At band 4, code 128 the ring runs at 461.6, 496.8 and 556.8 MHz at -40, 27 and 125 C (typical process),
       beyond the DAC's reach from a band centre, so a part calibrated cold loses lock hot.
     - high
     - A quarter PTAT blend in the bias instead of a half, with both branches returned through a 10 kOhm rppd that lifts the amplifier's common mode.
     - ``make drift`` at six process, supply and passive points, band 4, code 128, schematic, after the DAC's start-up change: spread from -40 to 125 C of 2.25% (typ), 1.60% (slow), 3.97% (fast), 3.91% (ff, 1.14 V, bcs), 3.03% (ss, bcs) and 1.27% (ff, wcs), against the plan's 4%. The model bench's temperature_hold row at every corner in CI.
   * - LR-4
     - The customer's spine sat in ip/clkbuf.sp as three pi sections with plain resistors.
     - medium
     - ip/clkbuf.sp ends at its driver. The spine's three pi sections of cparasitic and Rparasitic are the load in the bench decks, which the sign-off accepts.
     - A driver run at 500 MHz with the spine in the cell and in the deck gave the same edges and power at each corner, and the loop bench's power at N = 10 was unchanged (3.652 mW at typ_1p20V_27C).
   * - LR-5
     - The loop bench took 124 CPU-minutes at typ_1p20V_27C (47 minutes on the wall) and the whole CI 62
       minutes, before the model, detector and logic benches existed.
     - medium
     - One preset run and ten transistor cycles, a binary band search, shared logic builds and two workers a corner. Free runs end two ring periods after the first feedback edge, the settling run lasts 0.6 us and the acquisition runs 0.8 us, each shown not to move its figures on the earlier runs' waveforms. The model bench runs its ring points in one ngspice session a worker, the oscillator bench reads 1.5 periods of four taps a band, and the detector deck draws its phases with B sources under KLU. The whole transistor top's decks keep ngspice's default truncation tolerance of 7, which ngspice lowered to 1 for the whole circuit because of the logic's d_cosim device; that halved the transistor run's time (doc/notes/loop-bench-time.md).
     - Each bench's cpu_min in the CI log. The whole CI run on a clean clone of 8f3678c took 23.1 minutes on 8 cores and 136.6 CPU-minutes; the loop bench 33.9, 19.4 and 22.2 CPU-minutes and 19.1, 12.8 and 14.0 minutes on the wall at typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C. The run on 2809b4e, before the change, took 37.5 minutes and 202.3 CPU-minutes.
   * - LR-6
     - The spur was read from the settling run alone, whose ring is behavioural.
     - medium
     - The spur is read from the settling run and from the transistor run's last eight cycles, and spur_dbc is the larger.
     - The loop bench prints spur_settling_dbc and spur_transistor_dbc. The choice of the larger is tested in both orders.
   * - LR-7
     - A 2 fF cap_cmim on p5 started the ring in simulation and slowed the lead tap's side of stage 0 in every
       part.
     - low
     - The cap was removed. The benches start the ring from initial conditions or a bench kick.
     - The oscillator and loop benches start the ring at every corner, and the loop bench prints lead-to-main and main-to-lag spacing (400.9 and 396.6 ps at typ_1p20V_27C, loop bench before the merge).
   * - LR-8
     - The DAC adds current on top of the base, so its reach is +9% and -9.5% in frequency, short of half a band
       step, one count of band search and the temperature drift together.
     - high
     - The DAC's output mirror passes 2/5 of the DAC current instead of 1/4, so the span is 54% of the base current with code 128's current unchanged.
     - ``make idac-step``: span 54.4% and a reach of -16.7% and +15.0% in band 4 at typ_1p20V_27C, monotonic from 127 to 129. The model bench's temperature_hold row.
   * - LR-9
     - A rail or a time-out preset the same band again, and a single touch of a rail counted.
     - high
     - A rail counts once held for 32 decisions. A rail or a time-out moves one band toward the rail and presets again, and cal_fail is raised beyond band 0 or 7 or when that band fails too.
     - Logic bench cases of a rail in acquisition and in lock (band 4 to 5, no cal_fail) and a preset one count off onto a rail, which walks off the rail and locks without a band move. The logic fault rail_move_backwards is caught by the first of them.
   * - LR-10
     - The range rows were judged at each process corner's own temperature, while this ring is slowest slow and
       cold and fastest fast and hot. At ff, 1.26 V, bcs and 125 C the lowest frequency was 433.2 MHz and the
       least overlap 8.5%.
     - high
     - The replica amplifier's NMOS pair ran out of headroom at ff, 1.26 V and 125 C, and the ring's slope fell from 0.71 to 0.45. The pair is now PMOS. The ring's loads grew to 1.5 times the reference, the fixed phase cap went, and the bank was fitted again.
     - The oscillator bench at both temperature ends of every corner in CI (range_low, range_high and band_overlap), and at the crossings outside CI.
   * - LR-11
     - The DAC's code step overshot by about 1.4 LSB for 200 ns from about 30 pF of gate on its divider bias
       node, so the loop can hunt about 30 ps at a unary carry. Measured across every unary carry, the step
       overshot 6.8, 8.7 and 6.6 LSB and lay 4.35, 4.83 and 3.30 LSB off 20 ns after it (typ, slow, fast).
     - medium
     - The dump node is held at the output's level by a diode twin of the pedestal's, the cascodes take their
       gate bias from a twin of the divider bias chain, the slice and sub-LSB switches are smaller, and a 20 fF
       cap from each cell's drain to its divider select drives the drain across its route change. Not met: the
       output mirror's pole leaves an ideal 1 LSB step 0.51 and 0.71 LSB off at 20 ns at code 31 (typ, slow).
     - ``make idac-carries`` and the idac_carries bench: worst overshoot 0.27, 0.05 and 0.34 LSB, largest error
       from 20 ns after the step 0.36, 0.59 and 0.25 LSB (typ, slow, fast). A third cut with a shorter output
       mirror reached 0.237, 0.204 and 0.198 LSB but 0.329 LSB at fast and 125 C, and was not kept (commit
       8d91cdb); tried again on the loop bench's running-ring start, the loop locked at every corner but the
       oscillator bench's start deck found no operating point at slow_1p14V_125C and -40 C
       (doc/notes/idac-carry-step.md). Listed in signoff/pending (dac_carry_step). The model bench's lock
       sweep takes each DAC line's measured step at the corner's temperature and the other ends
       (lock_time_temperature_ends, lock_held; doc/notes/lock-dac-line-steps.md).

4. Review of the calibrated loop
================================

The self-calibrating loop was read as landed, and the model's own code was run on
the model bench's parameters at each corner with the loop's gains and noise
sources varied. The revised noise plan was then given to a reviewer who had no
part in it. The table gives each fault, its fix and the test or run that covers
it. The noise plan's circuits (CR-1, CR-5, CR-6 and CR-8) are built, and every
figure of theirs below comes from the whole CI run on 69efe37 (schematic, and
model where the row says so), unless the row names a later run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR-1
     - The control current's flicker sets the jitter, and the loop suppresses it only between the integral
       path's crossing near 17 kHz and the proportional bandwidth. The model bench estimated 63.2 ps at
       typ_1p20V_27C against 15 ps.
     - high
     - Built: the control path at eight times its current and area (the ring's reference load 128 µm, the
       control capacitor 19.8 pF, the DAC's mirrors, cells and divider, the pump's copy, sinks and return), the
       replica amplifier at four times its current and area and the half cell four times over, the bias
       filtered near 2 kHz outside its own loop behind thick-oxide mirror gates, α near 1/7 and a locked step
       of 1/256 LSB.
     - The model bench's jitter row: 9.43 ps at typ_1p20V_27C (bias 0.47, reference load 4.88, replica 5.53,
       pump 2.91, DAC 2.10, ring 4.39 ps), 11.09 ps at slow_1p14V_125C and 8.54 ps at fast_1p26V_m40C, model
       estimate on schematic block figures. Peaking at 0.5 sigma is 1.92, 1.84 and 1.91 dB and the whole
       loop's -3 dB point at half sigma 2.70, 2.42 and 2.92 MHz (typ, slow, fast), both met with a smaller
       margin than before, because the sampler's sigma is the loop's own jitter. Temperature hold, range,
       overlap, lock at every corner, model agreement, spur and static phase error are held (datasheet,
       section 5).
   * - CR-2
     - The model read the replica amplifier and half cell at the control node, where they do nothing, and fitted
       each control source to white plus K/f, which read the bias's peaked spectrum a third low.
     - high
     - The model bench reads the replica devices' noise at vbn and the ring's d ln f/d vbn from threshold
       offsets of 0 and ±2 mV at the replica amplifier's input, and the model integrates each source's
       simulated spectrum on its own points, with the fit only outside 1 kHz to 1 GHz.
     - Tests of a peaked spectrum with a known integral (the fit alone reads it over 20% low), of the fit
       outside the band, of a sensitivity read from a known offset in either order, and of garbled inputs.
       With the landed cells (pump at 1/8, step 1/1024 LSB) the corrected model gives 91.7 ps at
       typ_1p20V_27C against the fit's 63.2 ps: bias 86.0, reference load 20.7, replica 16.6, pump 12.1, DAC
       12.0 and ring 4.8 ps. The ring moves -2.41 per volt of offset at the replica amplifier's input and
       3.78 per volt of vbn (model bench, schematic).
   * - CR-3
     - The make targets wrote their own corner header, without the sign-off's seed, method and kit includes.
     - low
     - The targets of benches that the sign-off runs call ``signoff sim signoff/nevlock.toml BENCH --corner C``.
       benches/lib/header.py serves only the decks that the sign-off does not run.
     - ``make logic-bench`` prints the same figures as ``signoff sim signoff/nevlock.toml logic``.
   * - CR-4
     - At α = 1/6 and 1/256 LSB the whole loop's -3 dB point reaches 3.07 MHz at the fast corner and N = 8,
       and 3.35 MHz at half sigma, while the bandwidth row reads the proportional path alone.
     - medium
     - The pump copies 1/7 of the control current (measured 0.1392, 0.1445 and 0.1510 at slow, typ and fast).
       The model bench prints the whole loop's -3 dB point at 0.5, 1 and 2 sigma, widest over N.
     - The project's row whole_loop_bandwidth holds the point at half sigma under 3 MHz at every corner:
       1.888, 2.177 and 2.389 MHz at slow_1p14V_125C, typ_1p20V_27C and fast_1p26V_m40C (model bench,
       schematic block figures, model estimate).
   * - CR-5
     - With the bias filter's bypass closed in every operating point, no bench sees the leakage drop across its
       resistor.
     - low
     - Built: the filter's mirror gates are thick-oxide. The model bench's DAC tables are read in transients
       that take the operating point with the bypass held closed (an .ic on the bias's settle node), let the
       bypass open and the filter settle for 600 µs, and read again. The transient benches take their
       operating points the same way. A precharge in reset holds the filter near its working level, so the
       ring starts at once after release.
     - The model bench prints the 125 C table both ways: the worst change is -0.0078% at typ_1p20V_27C.
       ``make bias-filter``: drop across the resistor 0.0001 mV at typ and -0.041 mV at fast and 125 C,
       against 0.5 mV. The DAC carry bench, the DAC step bench and the control-current .noise take their
       operating points with the bypass open, where it agrees with the held one within 0.04%
       (doc/notes/control-current-eight-times.md).
   * - CR-6
     - The pump's standing-sink return carries three units, so its noise and power grow with α.
     - medium
     - Built: the pump's copy stays 1/7 of the 128 µm reference load, and its mirror, sinks, return and dummy
       grow eightfold at their densities, the return mirror to 57.6 by 0.6 µm.
     - The model bench's pump source: 2.91 ps at typ_1p20V_27C. Power in the loop bench: 8.83 mW at
       typ_1p20V_27C and N = 10, against the plan's 11 mW with the corrector; the bias and DAC draw 2.65 mW
       with the control current, over their 1.2 mW column, and the pump 1.30 mW.
   * - CR-7
     - The plan gave the locked step as 1/256 LSB in one place and 1/1024 LSB in the sequencer's table.
     - medium
     - The accumulator stepped 4/1024 LSB a decision once the 64 tracking cycles after lock were over, and
       steps 2/1024 LSB since NR-3.
     - The logic bench's case integral_steps reads every step from the accumulator: 1/2 LSB in acquisition,
       64 steps of 1/16 LSB after lock, then 1/512 LSB. The Icarus core testbench rejects a copy with the
       1/256 LSB step.
   * - CR-8
     - The control current follows the supply, so the ring moves 4.7 to 5.7% per 100 mV at a fixed code.
     - high
     - Built: the bias's amplifier has a second stage, so its offset no longer follows vdd, and its output
       diode and the DAC's mirrors are cascoded with the cell and cascode bias chains hung from ibias. The
       ring's tails are 40 µm, so they stay saturated at 1.09 V and slow_1p14V_125C.
     - The project's row supply_pushing in the oscillator bench, at the corner's supply and 50 mV either side at
       both temperature ends: 0.15 / 0.08% per 100 mV (typ, -40 / 125 C), 0.46 / 0.49 (slow), 0.20 / 0.11
       (fast), against 0.5%. At slow_1p14V_125C and 125 C the same runs at 60 points a period read 0.47%. At the crossing of ss with bcs passives it was 1.75 and 1.32% at -40 and 125 C (``make
       oscillator-crossing``, outside CI), mended under NR-2.
   * - CR-9
     - A whole CI run took 134 CPU-minutes on the machine that made it and 263 on a slower one of the same
       kind, too long for a slow 2-core machine to land within 120 minutes.
     - medium
     - The oscillator bench reads codes 0 and 255 in the sign-off and all five only for the tuning plot, which
       halves its time points with the same figures within 0.07%. The loop bench measures only the block
       figures its phase-step prediction reads (0.79 and 0.94 CPU-minutes at typ and slow against 3.52 and
       3.39 for the model bench's whole measurement, the same model_error_pct to every printed digit). Benches
       take their worker count from the cores they are given (benches/lib/cores.py): one under the sign-off's
       one-core jobs, except the loop bench, the longest job, which keeps its planned workers cut to the
       process's cores. The pump fault is caught by a pump bench of a few operating points a corner in place
       of the model bench's bandwidth row at three corners. The fitted-ring decks take a 100 ps step limit in
       place of 40 ps, the detector bench's runs end once the decision has settled, the oscillator bench's
       start run and operating points take fewer iterations, and the model bench runs only the bands that
       bracket 400 to 600 MHz at the temperature ends, each with the same figures to a small fraction of its
       margin. CI runs the sign-off with half the cores as jobs, because a deck's CPU time rose by 15% with
       four copies running and by 37% with eight.
     - The whole CI run on a clean clone of e17b4b5 took 42.5 minutes on 8 cores and 217.1 CPU-minutes on a
       slower machine. The run on 4660a06 took 18.3 minutes on 8 cores and 88.8 CPU-minutes (loop bench 26.4,
       14.7 and 17.2 CPU-minutes at typ, slow and fast; model 9.7; detector 9.2; oscillator 8.7; faults 19 s on
       the wall), with every row met before still met (doc/notes/ci-time.md). With the noise plan's circuits
       the run on 4b284f7 took 104.5 CPU-minutes with four jobs; the one on 69efe37, with three jobs, the
       bypass wait on the hot DAC table only and the supply pushing at 40 points a period, took 24.3 minutes
       and 92.4 CPU-minutes. Met on this machine. The run on fd1ccea took 185.9 CPU-minutes on a machine
       that ran the same decks about twice as slowly, which is open under NR-5.

5. Review of the noise plan's circuits
======================================

The noise plan's circuits were read as landed, with a fresh-clone CI run, hand
runs of the loop's transistor deck with the supply stepped, operating points
at ss with bcs passives and the model's code on the bench's parameters with the
locked step varied. A revised plan was then given to a reviewer who had no part
in it. The table gives each fault, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - NR-1
     - No circuit fault moves a row of the model: the pump's fault fails pump_copy, a transistor row, and the
       corrector's will fail the duty row.
     - high
     - Built: a third planted fault, tests/faults/bias_bypass_swapped.patch, swaps the gate lines of the bias
       filter's bypass, so the filter is shorted in service. The pump's fault stays on its own row.
     - The sign-off's faults group reruns the model bench at typ_1p20V_27C, the one corner where jitter is
       judged: 67.2 ps against 15 ps in a hand run of the sign-off's model bench on a patched copy (8a0f046, bias source
       66.3 ps); the faults group of the whole CI run on fd1ccea passed all three faults in 414 s.
   * - NR-2
     - At ss, 1.14 V and bcs passives the fixed-code pushing was 1.75 and 1.32% per 100 mV at -40 and 125 C,
       neither mended nor listed.
     - medium
     - Built: the split runs of ``make oscillator-crossing ... SPLIT=1`` found 2.74% from the ring and -1.10%
       from the bias and DAC at -40 C. The input pair is 8 µm, so the tails stay out of triode at 1.09 V; the
       bias's PMOS mirror and the thick-oxide mirrors run at half their former density, and the branch
       resistors were set again from a sweep (doc/notes/supply-crossing.md).
     - ``make oscillator-crossing`` at ss and ff, 1.14 and 1.26 V, bcs and wcs passives, both temperature
       ends, on the cells of e0193f2: at most 0.325% per 100 mV (ff, 1.26 V, wcs, -40 C), with both parts
       printed (datasheet section 5). The row supply_pushing at the lock's corners: at most 0.263% per 100 mV at the lock's corners (whole CI run on fd1ccea), against 0.489% before.
   * - NR-3
     - Peaking reached 1.92 dB against 2 and the whole loop's half-sigma point 2.92 MHz against 3, so the
       extracted ring's new gain could break rows with no circuit fault.
     - medium
     - Built: the locked step is 1/512 LSB (2/1024 a decision) in the accumulator, the model, the core
       testbench and the logic bench's cases.
     - Model bench in the whole CI run on fd1ccea: peaking 1.014 / 1.031 / 1.038 dB and the whole loop's
       -3 dB point 2.397 / 2.222 / 2.612 MHz at half sigma (typ / slow / fast), within the aims of 1.5 dB
       and 2.7 MHz; jitter 10.15 ps at typ against 15 ps. The logic bench's integral_steps case reads 2/1024 LSB from the
       accumulator, and the core testbench rejects a copy with the old step.
   * - NR-4
     - DR-2's test column gave a peaking figure that the model bench no longer printed.
     - low
     - DR-2 gives the figure of the run it names.
     - Reading DR-2 against the README's table.
   * - NR-5
     - The remaining blocks do not fit in CI's CPU time: the loop bench took 57 of 85 to 96 CPU-minutes
       before the extracted ring, the flow, the corrector and two more faults.
     - high
     - Partly built: the acquisition runs end a cycle after the hunt's third turn, and the divider timing and
       fit runs start from a running ring's state with the divider released at 4 ns, each with the same
       figures (doc/notes/loop-bench-cpu.md). The model-row fault is aimed at jitter, judged at one corner.
     - Open: the whole CI run on fd1ccea took 185.9 CPU-minutes and 51.6 minutes on 8 cores, the loop bench
       52.9, 27.8 and 31.8 at typ, slow and fast, on a machine that ran the same decks about twice as
       slowly as the one of the run on 69efe37. The aims of 78 for the whole run and 34 for the loop bench
       are not met (signoff/pending, loop_bench_cpu and ci_cpu).
   * - NR-6
     - The first CPU allocation lay under the loop bench's floor of three check decks and three settling runs.
     - high
     - The allocation of the plan's section 6 (loop 40, oscillator 10, detector 8, model 11, faults 9), with
       every corner keeping its ten-cycle transistor run.
     - Each bench's cpu_min in the whole CI run on fd1ccea, given in the README's table: the loop bench is
       over its share there (NR-5).
   * - NR-7
     - A supply step inside the range can leave the window at N = 12.
     - medium
     - The datasheet states the largest supply step that the proportional path holds inside the window at
       N = 8 and N = 12 at each corner, from the measured pushing and gains.
     - doc/tables/supply_step.py on the whole CI run on 047ad79 (model on block figures of the schematic blocks
       and the extracted ring), with tests of its known answers.
   * - NR-8
     - The plan's block table (section 4) kept the first cut's pump fraction and DAC span.
     - low
     - The plan's table gives 1/7 and about 55%. The datasheet's block table gives the built figures, 1/7 and
       55% (54.7% at typ_1p20V_27C, model bench in the whole CI run on fd1ccea).
     - Reading the tables against section 3 and the netlists.
