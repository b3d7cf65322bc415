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

The ring (vco) is drawn (layout/vco.py) and every bench simulates its
extraction, capacitance only; the other blocks are schematics with the kit's
junction areas and estimated wire loads. The loop dynamics, lock time,
temperature hold and jitter come from the phase-domain model, whose parameters
the model bench measures on these netlists at the same corner. Every figure
below comes from one whole `.ci/run` on a clean clone of commit 047ad79, which
ended SIGNOFF OPEN for signoff/nevlock.toml and SIGNOFF PASS for
signoff/vco.toml in 48.8 minutes on 8 cores with two sign-off jobs (121.5
CPU-minutes, user and system; 742 tests). Random jitter is an estimate from the
ring's impulse sensitivity and device noise, not from a transient. The pump
copies 1/7 of the control current and the locked integral step is 1/512 LSB.
The margin is the least distance of a met row's worst figure from its limit.

| figure | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | limit | margin | bench, kind |
|---|---|---|---|---|---|---|
| lowest frequency, band 0, code 0, at -40 / 125 C (MHz) | 242.20 / 258.63 | 212.04 / 224.82 | 281.01 / 295.97 | at most 400 | 104.03 | oscillator, extracted ring |
| highest frequency, band 7, code 255, at -40 / 125 C (MHz) | 720.08 / 707.24 | 679.29 / 663.69 | 772.25 / 746.23 | at least 600 | 63.69 | oscillator, extracted ring |
| least band overlap at -40 / 125 C (% of narrower span) | 73.67 / 70.96 | 72.63 / 70.24 | 74.83 / 71.92 | at least 10 | 60.24 | oscillator, extracted ring |
| supply pushing at band 4, code 128, at -40 / 125 C (% per 100 mV) | 0.224 / 0.145 | 0.290 / 0.169 | 0.274 / 0.184 | at most 0.5 | 0.210 | oscillator, extracted ring |
| highest frequency of the ring alone, band 7, code 255, at -40 / 125 C (MHz) | 722.1 / 709.1 | 682.3 / 665.1 | 775.4 / 747.9 | at least 600 | 65.1 | ring (signoff/vco.toml), extracted |
| drawn ring's area (um2) | 37,324 | | | reported | | vco configuration's LVS |
| integrated jitter, 10 kHz to 25 MHz (ps rms, estimate) | 10.31 | 11.37 | 9.28 | at most 15 at typ (10 stretch) | 4.69 (stretch missed by 0.31) | model |
| jitter by source: bias, reference load, replica, pump, DAC, ring (ps rms) | 0.73, 5.33, 5.70, 3.09, 2.37, 5.30 | 0.68, 5.96, 6.00, 3.32, 2.47, 6.20 | 0.75, 4.79, 5.30, 2.90, 2.19, 4.43 |  |  | model |
| proportional bandwidth (MHz) | 2.101 | 1.900 | 2.283 | 1 to 3 | 0.717 | model |
| whole loop's -3 dB point at 1 / 0.5 sigma, widest over N (MHz) | 2.272 / 2.437 | 2.041 / 2.191 | 2.446 / 2.603 | under 3 at 0.5 sigma | 0.397 | model |
| jitter-transfer peaking, worst at 0.5, 1 and 2 sigma (dB) | 0.994 | 0.988 | 0.995 | at most 2 | 1.005 | model |
| lock time from reset, worst over N = 8 to 12 (us) | 14.33 | 14.53 | 14.43 | at most 20 | 5.47 | model, logic in Icarus |
| lock time from reset at the other temperature ends, -40 / 125 C (us) | 14.55 / 14.55 | 14.61 / | / 14.71 | at most 20 | 5.29 | model, logic in Icarus |
| lock drops in the 10 us after lock, every lock run | 0 | 0 | 0 | 0 | | model, logic in Icarus |
| DAC line step to 63% at the control node, slowest line, own / other temperatures (ns) | 18.74 / 15.31, 25.03 | 25.17 / 15.44 | 15.04 / 24.98 | reported | | model bench, schematic |
| temperature ramp headroom from either rail (LSB) | 48.03 | 54.92 | 58.76 | at least 16 | 32.03 | model |
| detector gain, measured / ideal (uA/rad) | 34.337 / 34.313 | 30.995 / 30.609 | 37.640 / 37.614 | reported |  | model bench, schematic |
| pump's unit step over the control current, late / early pulse | 0.1416 / 0.1416 | 0.1349 / 0.1349 | 0.1489 / 0.1489 | 0.125 to 0.1667 | 0.0099 | pump, schematic with extracted ring |
| ring's d ln f/d vbn (1/V) | 5.530 | 3.937 | 7.001 | reported |  | model bench, extracted ring |
| static phase error with mismatch, 3 sigma low / high (ps) | -37.4 / 23.4 | -51.1 / 46.2 | -38.5 / 13.5 | within +-150 (+-60 stretch) | 98.9 (stretch met) | detector, schematic, 10 samples |
| locked, settling and transistor runs (1 = yes) | 1 | 1 | 1 | 1 |  | loop, extracted ring |
| settling time of a 300 ps step to 5 ps (us) | 0.340 | 0.381 | 0.300 | at most 0.6 at typ | 0.260 | loop: settling run |
| reference spur, settling / transistor run (dBc) | -54.28 / -43.90 | -54.46 / -46.75 | -53.49 / -43.34 | at most -30 | 13.34 | loop: both runs |
| transistor run: error kept a cycle, fitted lock point (ps) | 0.777, -2.8 | 0.791, -11.0 | 0.760, -13.2 | ratio at most 0.95 | 0.159 | loop: transistor run |
| share of the error removed a cycle, model / transistor run | 0.219 / 0.223 | 0.195 / 0.208 | 0.233 / 0.240 |  |  | loop: model and transistor run |
| model_error_pct (%) | 1.8 | 6.7 | 2.9 | at most 20 | 13.3 | loop: model against transistor run |
| power at N = 10 / N = 12, corrector excluded (mW) | 8.342 / 8.420 | 7.195 | 9.321 | at most 12 at typ | 3.580 | loop: transistor and 600 MHz runs |
| integral path, residual at the acquisition gain (LSB) | 0.250 | not run | not run | at most 1 at typ | 0.750 | loop: acquisition runs |
| logic bench cases, failures, reset unknowns | 27, 0, 0 |  |  | 0 failures, 0 unknowns |  | logic, model plant at typ |
| logic flow: setup / hold slack, worse of slow and fast Liberty, 5% derate (ns); violations | 1.958 / 0.107; 0 |  |  | at least 0; 0 | 0.107 | flow, routed |
| logic flow: cells, power at 50 MHz (mW) | 2642, 2.47 |  |  | reported |  | flow, OpenSTA estimate |
| bench CPU (min): oscillator (-40 / 125 C), model, detector (10 samples), pump, loop | 2.16 / 2.17, 7.12, 3.09, 0.29, 29.37 | 2.24 / 2.08, 5.02, 4.00, 0.20, 15.58 | 2.57 / 2.56, 5.50, 2.96, 0.24, 17.88 |  |  |  |

The drawn ring against its schematic, at -40 / 125 C for the oscillator rows:
the schematic column is the whole CI run on fd1ccea (schematic ring with its
estimated wire loads), the extracted column the run above.

| figure | typ, schematic | typ, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| highest frequency (MHz) | 823.94 / 802.82 | 720.08 / 707.24 | 783.73 / 756.00 | 679.29 / 663.69 | 880.23 / 843.16 | 772.25 / 746.23 |
| lowest frequency (MHz) | 248.65 / 265.90 | 242.20 / 258.63 | 216.98 / 230.30 | 212.04 / 224.82 | 289.29 / 305.07 | 281.01 / 295.97 |
| least overlap (%) | 70.06 / 66.90 | 73.67 / 70.96 | 67.59 / 65.73 | 72.63 / 70.24 | 71.13 / 67.44 | 74.83 / 71.92 |
| supply pushing (% per 100 mV) | 0.213 / 0.129 | 0.224 / 0.145 | 0.043 / 0.064 | 0.290 / 0.169 | 0.263 / 0.187 | 0.274 / 0.184 |
| lock band and code | 4, 128.875 | 5, 112.500 | 5, 102.875 | 6, 93.375 | 3, 131.875 | 4, 111.000 |
| settling time (us) | 0.340 | 0.340 | 0.361 | 0.381 | 0.300 | 0.300 |
| spur, settling / transistor run (dBc) | -63.86 / -42.48 | -54.28 / -43.90 | -55.03 / -45.08 | -54.46 / -46.75 | -60.87 / -43.02 | -53.49 / -43.34 |
| model_error_pct (%) | 0.7 | 1.8 | 9.3 | 6.7 | 4.1 | 2.9 |
| power at N = 10 (mW) | 8.484 | 8.342 | 7.268 | 7.195 | 9.521 | 9.321 |
| jitter (ps rms, estimate) | 10.15 | 10.31 | 10.91 | 11.37 | 8.85 | 9.28 |

The settling runs of the extracted column also carry the ring's whole control
capacitor, where the fitted ring had one of its nine capacitors before
(doc/notes/loop-fitted-control-capacitor.md), so their settling spur is not
the extracted ring's alone. The ring-alone row comes from the vco
configuration's ring bench in the same CI run, where the drawn ring also
passed DRC, LVS and its layout fault (doc/notes/vco-layout-speed.md).

The whole CI run took 121.5 CPU-minutes on this machine, against the 100 that
CI's plan allows; the loop bench took 62.8 against a share of 40. That is
listed in signoff/pending (loop_bench_cpu and ci_cpu), with the analysis in
doc/notes/loop-bench-cpu.md and doc/notes/ci-time.md. The duty
row stays open until the corrector is in the top level.

## Commands

Set up and run the main job, the closed loop at the typical corner, which
prints its figures and writes build/plots/lock_transient.png. It took 41.6
CPU-minutes and 16.6 minutes on the wall with three workers within the whole CI
run on 7997f4d:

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
`make acquire-long TEMP=... NDIV=... CYCLES=...` (the settling deck at the
acquisition gain for a count of reference cycles from the lock code, with
in_window's runs and the code's hunt),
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
