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
      | logic (d_cosim)   |<----------+------------------------+          | replica, |          | lead main lag cnt
      | synchronizer,     |                                               | band bank|          v
      | accumulator,      |-- code, sub --> +------+ --------------------> +----------+    +---------+
      | sigma-delta       |                 | idac |<-- ibias -- bias                      | divider |
      +-------------------+                 +------+                                       +---------+
                                    main --> clkbuf --> 0.5 pF spine
```

## Results

The figures below are from the schematic with estimated wire loads, with no
mismatch. Oscillator figures come from the oscillator bench in a whole
`signoff run signoff/nevlock.toml` on a clean clone, made before this
release's changes to the loop bench; the circuits in ip/ have not changed
since. Loop figures come from the loop bench run
on its own at each corner on the committed sources (`make lock-run` at
typ_1p20V_27C; benches/loop.py with the same corner inputs at the other two).

| figure | typ_1p20V_27C | slow_1p14V_125C | fast_1p26V_m40C | limit | bench and run |
|---|---|---|---|---|---|
| lowest frequency, band 0, code 0 (MHz) | 270.9 | 241.3 | 331.3 | at most 400 | oscillator |
| highest frequency, band 7, code 255 (MHz) | 785.0 | 714.6 | 906.9 | at least 600 | oscillator |
| least band overlap (% of narrower span) | 38.3 | 30.1 | 43.5 | at least 10 | oscillator |
| band span (% of low frequency) | 21.6 to 22.2 | 20.0 to 20.7 | 21.4 to 22.4 | | oscillator |
| locked, both runs (1 = yes) | 1 | 0 | 1 | 1 | loop: settling and transistor runs |
| settling time to within 5 ps of a 300 ps step (us) | 0.400 | 0.501 | 0.380 | at most 0.6 at typ | loop: settling run |
| reference-to-div_main offset in lock, span (ps) | -18.40, 2.38 | -22.04, 3.90 | -19.42, 2.87 | span under 40 | loop: settling run |
| reference spur (dBc) | -55.53 | -55.43 | -55.31 | at most -30 | loop: settling run, spine edges |
| transistor run: count, window, approach, sampler sign | 1, 1, 1, 1 | 1, 1, 1, 0 | 1, 1, 1, 1 | all 1 | loop: transistor run |
| transistor run: lock point (ps), error kept a cycle | -38.7, 0.847 | -90.4, 0.905 | -21.2, 0.810 | ratio at most 0.95 | loop: transistor run |
| transistor lock point less settling run's offset (ps) | -20.3 | -68.3 | -1.8 | printed only | loop: both runs |
| power at N = 10 and N = 12, corrector excluded (mW) | 3.652, 3.616 | 3.151, not run | 4.135, not run | at most 12 at typ | loop: transistor and 600 MHz runs |
| integral path, residual after a 6 LSB start error (LSB) | 0.750 | not run | not run | at most 1 | loop: acquisition runs |
| loop bench CPU time (min) | 123.75 | 66.04 | 90.41 | | loop |

At slow_1p14V_125C the sampler calls late down to -28 ps, outside the
transistor run's 20 ps band, and the transistor loop's lock point lies 68 ps
below the settling run's; both are in signoff/pending and in
doc/notes/loop-lock-point.md.

## Commands

Set up and run the main job, the closed loop at the typical corner, which
prints its figures and writes build/plots/lock_transient.png:

    make all

Run the tests:

    make test

`make setup` makes a Python environment in .venv (numpy, scipy, matplotlib,
pytest from PyPI) and builds the logic for ngspice's d_cosim with Verilator. The
machine must have ngspice 45 with its XSPICE code models and vlnggen script,
Verilator, Icarus Verilog (for the logic's testbench), GNU make and the IHP
SG13G2 kit under $PDK_ROOT. Other targets are `make
oscillator` (tuning curves at CORNER), `make idac-step` (the DAC's step
linearity from code 127 to 129) and `make signoff`.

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
