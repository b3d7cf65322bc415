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
`.ci/run` on a clean clone of commit 8f3678c, which ended SIGNOFF OPEN in 23.1
minutes on 8 cores (136.6 CPU-minutes, user and system; spec group 1146 s,
faults 138 s, 483 tests in 54 s).
Random jitter is an estimate from the ring's impulse sensitivity and device
noise, not from a transient.

| figure | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | limit | bench, kind |
|---|---|---|---|---|---|
| lowest frequency, band 0, code 0, at -40 / 125 C (MHz) | 249.63 / 254.87 | 204.04 / 208.75 | 310.14 / 313.06 | at most 400 | oscillator, schematic |
| highest frequency, band 7, code 255, at -40 / 125 C (MHz) | 853.68 / 801.41 | 744.22 / 704.31 | 976.46 / 904.77 | at least 600 | oscillator, schematic |
| least band overlap at -40 / 125 C (% of narrower span) | 67.20 / 65.00 | 60.51 / 60.10 | 69.96 / 66.45 | at least 10 | oscillator, schematic |
| integrated jitter, 10 kHz to 25 MHz (ps rms, estimate) | 63.22 | 73.65 | 50.90 | at most 15 at typ | model |
| proportional bandwidth (MHz) | 1.836 | 1.526 | 1.993 | 1 to 3 | model |
| jitter-transfer peaking (dB) | 0.064 | 0.065 | 0.069 | at most 2 | model |
| lock time from reset, worst over N = 8 to 12 (us) | 14.29 | 14.73 | 14.47 | at most 20 | model, logic in Icarus |
| temperature ramp headroom from either rail (LSB) | 42.45 | 30.25 | 34.67 | at least 16 | model |
| detector gain, measured / ideal (uA/rad) | 3.904 / 3.887 | 3.155 / 3.207 | 4.698 / 4.687 | reported | model bench, schematic |
| static phase error with mismatch, mean and 3 sigma (ps) | -11.9 +- 30.9 | -7.3 +- 48.8 | -16.3 +- 25.5 | within +-150 (+-60 stretch) | detector, schematic, 10 samples |
| locked, settling and transistor runs (1 = yes) | 1 | 1 | 1 | 1 | loop, schematic |
| settling time of a 300 ps step to 5 ps (us) | 0.380 | 0.401 | 0.340 | at most 0.6 at typ | loop: settling run |
| reference spur, settling / transistor run (dBc) | -55.49 / -45.10 | -54.70 / -49.97 | -54.47 / -44.39 | at most -30 | loop: both runs |
| transistor run: error kept a cycle, fitted lock point (ps) | 0.809, +0.3 | 0.833, -57.9 | 0.791, -14.8 | ratio at most 0.95 | loop: transistor run |
| share of the error removed a cycle, model / transistor run | 0.193 / 0.191 | 0.167 / 0.167 | 0.211 / 0.209 | | loop: model and transistor run |
| model_error_pct (%) | 1.0 | 0.3 | 1.2 | at most 20 | loop: model against transistor run |
| power at N = 10 / N = 12, corrector excluded (mW) | 3.897 / 4.218 | 3.351 | 4.806 | at most 12 at typ | loop: transistor and 600 MHz runs |
| integral path, residual at the acquisition gain (LSB) | 0.250 | not run | not run | at most 1 at typ | loop: acquisition runs |
| logic bench failures, reset unknowns | 0, 0 |  |  | 0, 0 | logic, model plant at typ |
| bench CPU (min): oscillator (two points), model, detector (10 samples), loop | 6.62, 4.83, 4.58, 33.92 | 6.03, 3.77, 5.16, 19.40 | 6.91, 4.51, 5.34, 22.15 |  |  |
| loop bench on the wall (min) | 19.09 | 12.78 | 14.02 | at most 25 (plan) | loop, whole CI run |

The rows other than the loop bench's are the same as in the earlier whole CI
runs on 0848aee and 2809b4e, whose cells are the same. The transistor run now
starts from a running ring's state on all ten phases, holds its reference for
50 ns and starts it 250 ps ahead of the predicted feedback edge, and its decks
keep ngspice's default truncation tolerance (doc/notes/loop-model-agreement.md,
doc/notes/loop-bench-time.md). Every row still open is in signoff/pending with
its reason.

## Commands

Set up and run the main job, the closed loop at the typical corner, which
prints its figures and writes build/plots/lock_transient.png. It takes about
34 CPU-minutes and 19 minutes on the wall within the whole CI run on 8f3678c,
and 11.5 minutes on the wall with three free cores (signoff sim loop on
76b2714):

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
reset), `make drift POINT=...` (the fixed-code frequency over temperature),
`make freerun` (1 us of the free ring) and `make detector-duty` (the detector's
sign over a reference period at 30, 50 and 70% duty). `make logic-duty` (the
logic's start-up over duty, phase and preset error), `make lock-time` and `make
signoff` complete the list.

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification at each corner of the lock from the project's own benches. Only a
last line of SIGNOFF PASS is signed off. CI runs `signoff run
signoff/nevlock.toml` whole and prints signoff/pending, the list of rows, cells
and faults not yet met or built, each with its reason.

## Repository

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit for each block, ip/nevlock.sp on top |
| rtl/ | the logic in SystemVerilog |
| benches/ | bench scripts, decks, sizing sweeps, measurement code and bring-up models |
| signoff/ | the sign-off configuration, the lock's copy of the limits and the pending list |
| doc/ | datasheet, design review record, notes of design failures, plots |
| tests/ | pytest tests, their inputs (cases/) and the logic's testbench |
