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
`.ci/run` on a clean clone of commit 4660a06, which ended SIGNOFF OPEN in 18.3
minutes on 8 cores with four sign-off jobs (88.8 CPU-minutes, user and system;
574 tests).
Random jitter is an estimate from the ring's impulse sensitivity and device
noise, not from a transient. The pump copies 1/7 of the control current and the
locked integral step is 1/256 LSB.

| figure | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | limit | bench, kind |
|---|---|---|---|---|---|
| lowest frequency, band 0, code 0, at -40 / 125 C (MHz) | 249.61 / 254.88 | 204.05 / 208.74 | 310.29 / 312.83 | at most 400 | oscillator, schematic |
| highest frequency, band 7, code 255, at -40 / 125 C (MHz) | 853.68 / 801.41 | 744.22 / 704.31 | 976.46 / 904.77 | at least 600 | oscillator, schematic |
| least band overlap at -40 / 125 C (% of narrower span) | 67.28 / 65.08 | 60.98 / 59.92 | 69.79 / 66.29 | at least 10 | oscillator, schematic |
| integrated jitter, 10 kHz to 25 MHz (ps rms, estimate) | 78.75 | 100.98 | 62.39 | at most 15 at typ | model |
| jitter by source: bias, reference load, replica, pump, DAC, ring (ps rms) | 73.91, 16.87, 14.22, 10.77, 10.52, 4.41 | 95.89, 20.85, 14.82, 12.88, 11.64, 6.20 | 57.78, 14.31, 12.36, 9.43, 9.54, 3.36 | | model |
| proportional bandwidth (MHz) | 2.103 | 1.817 | 2.298 | 1 to 3 | model |
| whole loop's -3 dB point at 1 / 0.5 sigma, widest over N (MHz) | 2.142 / 2.180 | 1.852 / 1.887 | 2.345 / 2.393 | under 3 at 0.5 sigma | model |
| jitter-transfer peaking, worst at 0.5, 1 and 2 sigma (dB) | 0.295 | 0.276 | 0.322 | at most 2 | model |
| lock time from reset, worst over N = 8 to 12 (us) | 14.45 | 14.53 | 14.29 | at most 20 | model, logic in Icarus |
| temperature ramp headroom from either rail (LSB) | 41.32 | 28.44 | 35.42 | at least 16 | model |
| detector gain, measured / ideal (uA/rad) | 4.390 / 4.384 | 3.537 / 3.605 | 5.304 / 5.284 | reported | model bench, schematic |
| pump's unit step over the control current, late / early pulse | 0.1445 / 0.1445 | 0.1392 / 0.1392 | 0.1510 / 0.1510 | 0.125 to 0.1667 | pump, schematic |
| ring's d ln f/d vbn, and per volt of replica offset (1/V) | 3.761, -2.427 | 2.420, -1.922 | 4.527, -2.578 | reported | model bench, schematic |
| static phase error with mismatch, mean and 3 sigma (ps) | -11.5 +- 31.0 | -6.9 +- 48.8 | -16.7 +- 25.8 | within +-150 (+-60 stretch) | detector, schematic, 10 samples |
| locked, settling and transistor runs (1 = yes) | 1 | 1 | 1 | 1 | loop, schematic |
| settling time of a 300 ps step to 5 ps (us) | 0.300 | 0.361 | 0.280 | at most 0.6 at typ | loop: settling run |
| reference spur, settling / transistor run (dBc) | -53.28 / -44.64 | -54.27 / -50.02 | -54.74 / -44.64 | at most -30 | loop: both runs |
| transistor run: error kept a cycle, fitted lock point (ps) | 0.779, +5.2 | 0.816, -66.7 | 0.760, -15.6 | ratio at most 0.95 | loop: transistor run |
| share of the error removed a cycle, model / transistor run | 0.216 / 0.221 | 0.186 / 0.184 | 0.240 / 0.240 | | loop: model and transistor run |
| model_error_pct (%) | 2.5 | 0.8 | 0.2 | at most 20 | loop: model against transistor run |
| power at N = 10 / N = 12, corrector excluded (mW) | 3.915 / 4.234 | 3.366 | 4.831 | at most 12 at typ | loop: transistor and 600 MHz runs |
| integral path, residual at the acquisition gain (LSB) | 0.500 | not run | not run | at most 1 at typ | loop: acquisition runs |
| logic bench cases, failures, reset unknowns | 21, 0, 0 |  |  | 0 failures, 0 unknowns | logic, model plant at typ |
| bench CPU (min): oscillator (two points), model, detector (10 samples), loop | 3.09, 3.65, 3.18, 26.37 | 2.82, 2.75, 3.15, 14.74 | 2.82, 3.33, 2.82, 17.18 |  |  |
| loop bench on the wall (min) | 10.78 | 9.88 | 11.40 |  | loop, whole CI run |

The jitter row stays open: flicker of the control current sets it, and the noise
plan's control path, replica and bias filter are not built yet. Every row still
open is in signoff/pending with its reason, and doc/plots/phase_noise.png shows
the phase noise by source from the same run's typical corner.

## Commands

Set up and run the main job, the closed loop at the typical corner, which
prints its figures and writes build/plots/lock_transient.png. It took 26.4
CPU-minutes and 10.8 minutes on the wall with three workers within the whole CI
run on 4660a06:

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
