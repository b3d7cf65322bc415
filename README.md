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
corner. The oscillator, model, detector and logic figures come from a whole
`signoff run signoff/nevlock.toml` in `.ci/run` on a clean clone of commit
884a1bf (its spec group, 71 minutes; its loop bench did not finish at two corners, see
below). The loop figures come from `signoff sim signoff/nevlock.toml loop
--corner NAME` on the released sources, one corner at a time beside each other.
Random jitter is an estimate from the ring's impulse sensitivity and device
noise, not from a transient.

| figure | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | limit | bench, kind |
|---|---|---|---|---|---|
| lowest frequency, band 0, code 0, at -40 / 125 C (MHz) | 249.75 / 254.76 | 204.32 / 208.91 | 310.42 / 312.63 | at most 400 | oscillator, schematic |
| highest frequency, band 7, code 255, at -40 / 125 C (MHz) | 854.69 / 799.67 | 748.00 / 707.21 | 976.35 / 898.73 | at least 600 | oscillator, schematic |
| least band overlap at -40 / 125 C (% of narrower span) | 67.12 / 64.53 | 60.16 / 59.89 | 69.82 / 65.53 | at least 10 | oscillator, schematic |
| integrated jitter, 10 kHz to 25 MHz (ps rms, estimate) | 65.69 | 78.21 | 53.00 | at most 15 at typ | model |
| proportional bandwidth (MHz) | 1.835 | 1.531 | 1.926 | 1 to 3 | model |
| jitter-transfer peaking (dB) | 0.062 | 0.061 | 0.067 | at most 2 | model |
| lock time from reset, worst over N = 8 to 12 (us) | 13.59 | 13.81 | 13.53 | at most 20 | model, logic in Icarus |
| temperature ramp headroom from either rail (LSB) | 36.08 | 30.38 | 28.47 | at least 16 | model |
| detector gain, measured / ideal (uA/rad) | 3.902 / 3.885 | 3.162 / 3.214 | 4.690 / 4.682 | reported | model bench, schematic |
| static phase error with mismatch, mean and 3 sigma (ps) | -12.6 +- 31.0 | -7.0 +- 49.2 | -16.5 +- 25.7 | within +-150 (+-60 stretch) | detector, schematic, 10 samples |
| locked, settling and transistor runs (1 = yes) | not finished | 1 | 1 | 1 | loop, schematic |
| settling time of a 300 ps step to 5 ps (us) | not finished | 0.441 | 0.360 | at most 0.6 at typ | loop: settling run |
| reference spur, settling / transistor run (dBc) | not finished / not finished | -56.13 / -50.39 | -55.66 / -49.26 | at most -30 | loop: both runs |
| transistor run: error kept a cycle, fitted lock point (ps) | not finished, not finished | 0.922, 152.7 | 0.773, 32.9 | ratio at most 0.95 | loop: transistor run |
| share of the error removed a cycle, transistor / settling run | not finished / not finished | 0.078 / 0.172 | 0.227 / 0.211 | model_agreement not yet judged | loop: both runs |
| power at N = 10 / N = 12, corrector excluded (mW) | not finished / not finished | 3.329 | 4.770 | at most 12 at typ | loop: transistor and 600 MHz runs |
| integral path, residual and hunt swing at the acquisition gain (LSB) | not finished, not finished | not run | not run | residual at most 1 | loop: acquisition runs |
| logic bench failures, reset unknowns | 0, 0 |  |  | 0, 0 | logic, model plant at typ |
| bench CPU (min): oscillator (two points), model, detector (10 samples), loop | 13.85, 13.46, 9.8, not finished | 13.48, 10.46, 13.3, 32.23 | 14.95, 12.65, 12.1, 44.70 |  |  |

The loop bench at typ_1p20V_27C and fast_1p26V_m40C did not finish inside that whole run: at fast its divider-timing run found no operating point, and at typ the bench ran past its 60-minute limit beside the other benches. Both were mended after it (the divider-timing run starts from its initial conditions, and the bench has 90 minutes), and the loop figures come from the runs named above. The run at typ_1p20V_27C had not finished when these figures were written, so it reads "not finished"; the slow and fast corners' figures are from their runs on the released sources. Every row still open is in signoff/pending with its reason.

## Commands

Set up and run the main job, the closed loop at the typical corner, which
prints its figures and writes build/plots/lock_transient.png. It takes about
60 CPU-minutes, 40 minutes on two cores:

    make all

Run the tests (about two minutes):

    make test

`make setup` makes a Python environment in .venv (numpy, scipy, matplotlib,
pytest and cocotb from PyPI) and builds the logic for ngspice's d_cosim with
Verilator. The machine must have ngspice 45 with its XSPICE code models and
vlnggen script, Verilator, Icarus Verilog 13 (for the logic's testbench and
cocotb), GNU make and the IHP SG13G2 kit under $PDK_ROOT. Other targets run one
bench at CORNER: `make oscillator` (tuning curves), `make idac-step` (the DAC's
step linearity from code 127 to 129), `make idac-carries` (the DAC's step
across every unary carry), `make idac-start` (the DAC's current after reset),
`make drift POINT=...` (the fixed-code frequency over temperature), `make
freerun` (1 us of the free ring), `make detector-bench`, `make detector-duty`
(the detector's sign over a reference period at 30, 50 and 70% duty), `make
logic-bench`, `make logic-duty` (the logic's start-up over duty, phase and
preset error), `make lock-time`, `make phase-noise-plot`, `make lock-long`
(the loop bench's runs three times longer) and `make signoff`.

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
