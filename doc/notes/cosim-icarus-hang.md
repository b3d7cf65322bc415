# Logic: Icarus under d_cosim hung at the start of a run

With the logic co-simulated by Icarus (ngspice's ivlng), five of twelve loop decks started side by side stopped at the first time point and never went on. Both of ngspice's threads sat in a futex wait, so the hand-over between ngspice and the Icarus thread had been lost, and no CPU time was spent after the first second. The logic now runs as a Verilator model built by ngspice's vlnggen, which the d_cosim model calls in ngspice's own thread. Verilator passes the reset value out only at the first clock edge, so the logic lines hold each DAC input at its preset bit until 1 ns after the first clk_logic edge, and the logic's reset now starts high and falls at 0.1 ns, since Verilator acts on events only. ngspice's option parser also takes any -G argument for itself, so the reset value is written into a copy of the wrapper before the build.
