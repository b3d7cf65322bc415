# nevlock

nevlock is a 400 to 600 MHz integer-N clock PLL for the network-on-chip of a
switch ASIC, in IHP SG13G2 1.2 V CMOS. It multiplies a 50 MHz reference by
N = 8 to 12 and drives a 0.5 pF clock spine. Its detector is the modified
Costas loop: two AND mixers compare the reference with lead and lag copies of
the divided clock, and their error pulses drive a proportional pump into the
ring's control current and an integrating sampler. The sampler's decision steps
a SystemVerilog accumulator that sets an 8-bit current DAC. The oscillator is a
five-stage symmetric-load ring with replica bias and a 3-bit band bank.

```
            +--------+ ref_t, ref_c +----------+  e1, e2  +------+
 ref ------>| refbuf |------------->| detector |---------->| pump |-------------+
            +--------+              +----------+    |     +------+             | ictl
                |  clk_logic          ^ div_lead    |     +---------+          v
                |                     | div_lag     +---->| sampler |     +----------+ p0..p9 +------+
                v                     |                   +---------+     | vco      |------->| taps |
      +-------------------+           |                        | late     | ring,    |        +------+
      | logic (rtl/)      |<----------+------------------------+          | replica, |          | lead main lag cnt
      | sequencer, band   |-- band -------------------------------------->| band bank|          v
      | search, accum.,   |-- code, sub --> +------+ --------------------> +----------+    +---------+
      | sigma-delta, regs |                 | idac |<-- ibias -- bias                      | divider |
      +-------------------+                 +------+                                       +---------+
                                    main --> clkbuf --> 0.5 pF spine
```

## Results

The figures below are from the schematic with estimated wire loads. The loop
dynamics, lock time, temperature hold and jitter come from the phase-domain
model, whose parameters the model bench measures on the schematic at the same
corner. Every figure comes from one whole `signoff run signoff/nevlock.toml` in
`.ci/run` on a clean clone of commit 69efe37, which ended SIGNOFF OPEN in 24.3
minutes on 8 cores with three sign-off jobs (92.4 CPU-minutes, user and system;
593 tests).
Random jitter is an estimate from the ring's impulse sensitivity and device
noise, not from a transient. The pump copies 1/7 of the control current and the
locked integral step is 1/256 LSB.

| figure | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | limit | bench, kind |
|---|---|---|---|---|---|
| lowest frequency, band 0, code 0, at -40 / 125 C (MHz) | 250.62 / 260.85 | 219.29 / 226.73 | 291.50 / 297.93 | at most 400 | oscillator, schematic |
| highest frequency, band 7, code 255, at -40 / 125 C (MHz) | 876.55 / 825.35 | 825.06 / 775.91 | 932.64 / 861.45 | at least 600 | oscillator, schematic |
| least band overlap at -40 / 125 C (% of narrower span) | 66.98 / 64.04 | 62.09 / 60.22 | 69.22 / 64.98 | at least 10 | oscillator, schematic |
| supply pushing at band 4, code 128, at -40 / 125 C (% per 100 mV) | 0.145 / 0.079 | 0.456 / 0.489 | 0.203 / 0.113 | at most 0.5 | oscillator, schematic |
| integrated jitter, 10 kHz to 25 MHz (ps rms, estimate) | 9.43 | 11.09 | 8.54 | at most 15 at typ | model |
| jitter by source: bias, reference load, replica, pump, DAC, ring (ps rms) | 0.47, 4.88, 5.53, 2.91, 2.10, 4.39 | 0.44, 5.42, 5.83, 3.09, 2.19, 6.55 | 0.48, 4.32, 5.02, 2.68, 1.90, 3.99 |  | model |
| proportional bandwidth (MHz) | 2.062 | 1.827 | 2.199 | 1 to 3 | model |
| whole loop's -3 dB point at 1 / 0.5 sigma, widest over N (MHz) | 2.395 / 2.700 | 2.138 / 2.421 | 2.575 / 2.916 | under 3 at 0.5 sigma | model |
| jitter-transfer peaking, worst at 0.5, 1 and 2 sigma (dB) | 1.917 | 1.835 | 1.914 | at most 2 | model |
| lock time from reset, worst over N = 8 to 12 (us) | 14.57 | 14.33 | 14.31 | at most 20 | model, logic in Icarus |
| temperature ramp headroom from either rail (LSB) | 52.17 | 31.14 | 39.32 | at least 16 | model |
| detector gain, measured / ideal (uA/rad) | 34.336 / 34.319 | 30.964 / 30.579 | 37.702 / 37.654 | reported | model bench, schematic |
| pump's unit step over the control current, late / early pulse | 0.1415 / 0.1415 | 0.1349 / 0.1349 | 0.1489 / 0.1489 | 0.125 to 0.1667 | pump, schematic |
| ring's d ln f/d vbn, and per volt of replica offset (1/V) | 5.350, -2.465 | 3.700, -2.008 | 6.628, -2.784 | reported | model bench, schematic |
| DAC table at 125 C, worst change once the bias filter's bypass opens (%) | -0.0078 | -0.0113 | 0.0364 | reported | model bench, schematic |
| static phase error with mismatch, mean and 3 sigma (ps) | -7.0 +- 30.4 | -2.5 +- 48.7 | -12.5 +- 26.0 | within +-150 (+-60 stretch) | detector, schematic, 10 samples |
| locked, settling and transistor runs (1 = yes) | 1 | 1 | 1 | 1 | loop, schematic |
| settling time of a 300 ps step to 5 ps (us) | 0.400 | 0.361 | 0.300 | at most 0.6 at typ | loop: settling run |
| reference spur, settling / transistor run (dBc) | -64.24 / -44.01 | -54.60 / -47.14 | -66.63 / -43.97 | at most -30 | loop: both runs |
| transistor run: error kept a cycle, fitted lock point (ps) | 0.778, -4.0 | 0.799, -18.6 | 0.763, -23.2 | ratio at most 0.95 | loop: transistor run |
| share of the error removed a cycle, model / transistor run | 0.213 / 0.222 | 0.186 / 0.201 | 0.228 / 0.237 |  | loop: model and transistor run |
| model_error_pct (%) | 4.1 | 7.0 | 4.0 | at most 20 | loop: model against transistor run |
| power at N = 10 / N = 12, corrector excluded (mW) | 8.328 / 8.834 | 7.175 | 9.353 | at most 12 at typ | loop: transistor and 600 MHz runs |
| integral path, residual at the acquisition gain (LSB) | 0.250 | not run | not run | at most 1 at typ | loop: acquisition runs |
| logic bench cases, failures, reset unknowns | 21, 0, 0 |  |  | 0 failures, 0 unknowns | logic, model plant at typ |
| bench CPU (min): oscillator (two points), model, detector (10 samples), loop | 4.13, 3.75, 2.92, 25.88 | 3.80, 3.34, 3.24, 14.56 | 4.12, 3.77, 2.81, 16.56 |  |  |
| loop bench on the wall (min) | 10.16 | 9.62 | 11.04 |  | loop, whole CI run |

The jitter row is met at the typical corner with every source printed. The
control path runs at eight times its first current and area, the replica at four
times, and the bias reaches the DAC through a low-pass near 2 kHz, so flicker of
the control current no longer dominates. Every row still open is in
signoff/pending with its reason, and doc/plots/phase_noise.png shows the phase
noise by source from the same run's typical corner.

## Commands

Set up and run the main job, the closed loop at the typical corner, which
prints its figures and writes build/plots/lock_transient.png. It took 25.9
CPU-minutes and 10.2 minutes on the wall with three workers within the whole CI
run on 69efe37:

    make all

Run the tests (about two minutes):

    make test

`make setup` makes a Python environment in .venv (numpy, scipy, matplotlib,
pytest and cocotb from PyPI) and builds the logic for ngspice's d_cosim with
Verilator. The machine must have ngspice 45 with its XSPICE code models and
vlnggen script, Verilator, Icarus Verilog 13 (for the logic's testbench and
cocotb), GNU make and the IHP SG13G2 kit under $PDK_ROOT. Other targets run one
bench at CORNER. A bench that the sign-off also runs is run through `signoff sim
signoff/nevlock.toml BENCH --corner CORNER`, with the sign-off's own header, and
leaves its runs under build/signoff: `make lock-run` (the loop bench that `make
all` runs), `make oscillator` (the range and overlap figures at -40 and 125 C,
then build/plots/tuning.png from a third run at the corner's own temperature),
`make idac-carries` (the DAC's step across every unary carry), `make detector-bench`,
`make logic-bench` (the logic's cases around the plant and its reset test),
`make phase-noise-plot` and `make lock-long` (the loop bench's runs three times
longer). The others write their own header: `make idac-step` (the DAC's step
linearity from code 127 to 129), `make idac-start` (the DAC's current after
reset), `make bias-filter` (the bias filter's corner, drop and bypass release,
at CORNER or TEMP), `make oscillator-crossing POINT=... CROSSING_TEMP=...` (the
oscillator bench at a crossing of process, supply and passives), `make drift POINT=...` (the fixed-code frequency over temperature),
`make freerun` (1 us of the free ring) and `make detector-duty` (the detector's
sign over a reference period at 30, 50 and 70% duty). `make logic-duty` (the
logic's start-up over duty, phase and preset error), `make lock-time` and `make
signoff` complete the list.

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification at each corner of the lock from the project's own benches. Only a
last line of SIGNOFF PASS is signed off. CI runs `signoff run
signoff/nevlock.toml` whole, with half the machine's cores as jobs, and prints
signoff/pending, the list of rows, cells and faults not yet met or built, each
with its reason.

## Repository

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit for each block, ip/nevlock.sp on top |
| rtl/ | the logic in SystemVerilog |
| benches/ | bench scripts, decks, sizing sweeps, measurement code and bring-up models |
| signoff/ | the sign-off configuration, the lock's copy of the limits and the pending list |
| doc/ | datasheet, design review record, notes of design failures, plots |
| tests/ | pytest tests, their inputs (cases/) and the logic's testbench |
