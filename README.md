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
`.ci/run` on a clean clone of commit fd1ccea, which ended SIGNOFF OPEN in
51.6 minutes on 8 cores with three sign-off jobs (185.9 CPU-minutes, user
and system; 640 tests). This machine ran the same decks about twice as slowly as
the one that ran the datasheet's earlier figures, so the CPU column of each
bench is not comparable with those runs.
Random jitter is an estimate from the ring's impulse sensitivity and device
noise, not from a transient. The pump copies 1/7 of the control current and the
locked integral step is 1/512 LSB. The margin is the least distance of a met
row's worst figure from its limit.

| figure | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | limit | margin | bench, kind |
|---|---|---|---|---|---|---|
| lowest frequency, band 0, code 0, at -40 / 125 C (MHz) | 248.65 / 265.90 | 216.98 / 230.30 | 289.29 / 305.07 | at most 400 | 94.93 | oscillator, schematic |
| highest frequency, band 7, code 255, at -40 / 125 C (MHz) | 823.94 / 802.82 | 783.73 / 756.00 | 880.23 / 843.16 | at least 600 | 156.00 | oscillator, schematic |
| least band overlap at -40 / 125 C (% of narrower span) | 70.06 / 66.90 | 67.59 / 65.73 | 71.13 / 67.44 | at least 10 | 55.73 | oscillator, schematic |
| supply pushing at band 4, code 128, at -40 / 125 C (% per 100 mV) | 0.213 / 0.129 | 0.043 / 0.064 | 0.263 / 0.187 | at most 0.5 | 0.237 | oscillator, schematic |
| integrated jitter, 10 kHz to 25 MHz (ps rms, estimate) | 10.15 | 10.91 | 8.85 | at most 15 at typ (10 stretch) | 4.85 (stretch missed by 0.15) | model |
| jitter by source: bias, reference load, replica, pump, DAC, ring (ps rms) | 0.77, 5.41, 5.56, 3.13, 2.39, 5.03 | 0.65, 5.79, 5.00, 3.23, 2.40, 6.49 | 0.76, 4.74, 5.24, 2.86, 2.16, 3.69 |  |  | model |
| proportional bandwidth (MHz) | 2.093 | 1.900 | 2.270 | 1 to 3 | 0.730 | model |
| whole loop's -3 dB point at 1 / 0.5 sigma, widest over N (MHz) | 2.248 / 2.397 | 2.064 / 2.222 | 2.445 / 2.612 | under 3 at 0.5 sigma | 0.388 | model |
| jitter-transfer peaking, worst at 0.5, 1 and 2 sigma (dB) | 1.014 | 1.031 | 1.038 | at most 2 | 0.962 | model |
| lock time from reset, worst over N = 8 to 12 (us) | 14.51 | 14.65 | 14.01 | at most 20 | 5.35 | model, logic in Icarus |
| temperature ramp headroom from either rail (LSB) | 43.61 | 49.49 | 56.01 | at least 16 | 27.61 | model |
| detector gain, measured / ideal (uA/rad) | 34.337 / 34.313 | 30.995 / 30.609 | 37.640 / 37.614 | reported |  | model bench, schematic |
| pump's unit step over the control current, late / early pulse | 0.1415 / 0.1415 | 0.1348 / 0.1348 | 0.1489 / 0.1489 | 0.125 to 0.1667 | 0.0098 | pump, schematic |
| ring's d ln f/d vbn, and per volt of replica offset (1/V) | 5.345, -2.407 | 3.271, -1.695 | 6.887, -2.829 | reported |  | model bench, schematic |
| DAC table at 125 C, worst change once the bias filter's bypass opens (%) | -0.0011 | -0.0110 | 0.0928 | reported |  | model bench, schematic |
| static phase error with mismatch, 3 sigma low / high (ps) | -37.4 / 23.4 | -51.1 / 46.2 | -38.5 / 13.5 | within +-150 (+-60 stretch) | 98.9 (stretch met) | detector, schematic, 10 samples |
| locked, settling and transistor runs (1 = yes) | 1 | 1 | 1 | 1 |  | loop, schematic |
| settling time of a 300 ps step to 5 ps (us) | 0.340 | 0.361 | 0.300 | at most 0.6 at typ | 0.260 | loop: settling run |
| reference spur, settling / transistor run (dBc) | -63.86 / -42.48 | -55.03 / -45.08 | -60.87 / -43.02 | at most -30 | 12.48 | loop: both runs |
| transistor run: error kept a cycle, fitted lock point (ps) | 0.781, 14.8 | 0.790, 17.1 | 0.758, -3.5 | ratio at most 0.95 | 0.160 | loop: transistor run |
| share of the error removed a cycle, model / transistor run | 0.217 / 0.219 | 0.191 / 0.210 | 0.232 / 0.242 |  |  | loop: model and transistor run |
| model_error_pct (%) | 0.7 | 9.3 | 4.1 | at most 20 | 10.7 | loop: model against transistor run |
| power at N = 10 / N = 12, corrector excluded (mW) | 8.484 / 8.297 | 7.268 | 9.521 | at most 12 at typ | 3.516 | loop: transistor and 600 MHz runs |
| integral path, residual at the acquisition gain (LSB) | 0.250 | not run | not run | at most 1 at typ | 0.750 | loop: acquisition runs |
| logic bench cases, failures, reset unknowns | 21, 0, 0 |  |  | 0 failures, 0 unknowns |  | logic, model plant at typ |
| bench CPU (min): oscillator (-40 / 125 C), model, detector (10 samples), loop | 3.62 / 3.50, 8.63, 5.37, 52.94 | 3.54 / 3.43, 5.82, 6.07, 27.80 | 4.40 / 4.09, 6.44, 5.23, 31.80 |  |  |  |
| loop bench on the wall (min) | 21.25 | 17.76 | 20.61 |  |  | loop, whole CI run |

The supply pushing holds at every crossing of process, supply, passives and
temperature, at most 0.325% per 100 mV (datasheet section 5). The jitter row is
met at the typical corner with every source printed, and the stretch goal of
10 ps is missed by 0.15 ps since the bias's mirrors went to half density for
the low supply. Every row still open is in signoff/pending with its reason,
and doc/plots/phase_noise.png shows the phase noise by source from the same
run's typical corner.

The whole CI run took 185.9 CPU-minutes on this machine, against the 100 that
CI's plan allows and the 78 it aims at before the drawn ring, the flow and the
corrector arrive; the loop bench alone took 112.5, against a share of 40 and an
aim of 34. That is listed in signoff/pending (loop_bench_cpu and ci_cpu).

## Commands

Set up and run the main job, the closed loop at the typical corner, which
prints its figures and writes build/plots/lock_transient.png. It took 52.9
CPU-minutes and 21.3 minutes on the wall with three workers within the whole CI
run on fd1ccea:

    make all

Run the tests (about two minutes):

    make test

`make setup` makes a Python environment in .venv (numpy, scipy, matplotlib,
pytest and cocotb from PyPI), builds the logic for ngspice's d_cosim with
Verilator, draws the ring (build/gds/vco.gds, from layout/vco.py) and writes its
extraction with identical parallel fingers merged (build/extracted/). The
machine must have ngspice 45 with its XSPICE code models and vlnggen script,
Verilator, Icarus Verilog 13 (for the logic's testbench and cocotb), OpenROAD
with Yosys and the OpenROAD flow scripts under $FLOW_HOME (default
/opt/orfs/flow), a Python with the klayout module as $PYTHON_EXE (default
/opt/eda/bin/python3), GNU make and the IHP SG13G2 kit under $PDK_ROOT. Other
targets run one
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
oscillator bench at a crossing of process, supply and passives, with SPLIT=1 the
ring's and the bias and DAC's shares of the supply pushing), `make drift POINT=...` (the fixed-code frequency over temperature),
`make freerun` (1 us of the free ring) and `make detector-duty` (the detector's
sign over a reference period at 30, 50 and 70% duty). `make logic-duty` (the
logic's start-up over duty, phase and preset error), `make flow` (the logic's
OpenROAD flow and its slack, violations, area and power), `make ring
CORNER=... TEMP=...` (the extracted ring alone at band 7 and code 255),
`make layout-plot` (doc/plots/vco_layout.png from the GDS), `make lock-time`
and `make signoff` complete the list.

## Sign-off

The project needs the `signoff` command, which judges every row of the
specification at each corner of the lock from the project's own benches. Only a
last line of SIGNOFF PASS is signed off. CI runs `signoff run
signoff/nevlock.toml` whole, with a quarter of the machine's cores as jobs (at
least two), then `signoff run signoff/vco.toml` (the drawn ring's DRC, LVS and
ring bench), and prints signoff/pending, the list of rows, cells and faults not
yet met or built, each with its reason.

## Repository

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit for each block, ip/nevlock.sp on top |
| rtl/ | the logic in SystemVerilog |
| layout/ | the drawn ring's KLayout script, its plot and the extraction's finger merge |
| flow/ | the logic's OpenROAD flow script, configuration and constraints |
| benches/ | bench scripts, decks, sizing sweeps, measurement code and bring-up models |
| signoff/ | the sign-off configurations (nevlock.toml, vco.toml), the lock's copies of the limits and the pending list |
| doc/ | datasheet, design review record, notes of design failures, plots |
| tests/ | pytest tests, their inputs (cases/) and the logic's testbench |
