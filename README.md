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

@RESULTS@

## Commands

Set up and run the main job, the closed loop at the typical corner, which
prints its figures and writes build/plots/lock_transient.png. It takes about
25 minutes on two cores:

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
across every unary carry), `make drift POINT=...` (the fixed-code frequency
over temperature), `make freerun` (1 us of the free ring), `make
detector-bench`, `make logic-bench`, `make lock-time`, `make phase-noise-plot`,
`make lock-long` (the loop bench's runs three times longer) and `make signoff`.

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
