# Logic: the accumulator on a returning reference

A stopped reference stops clk_logic, so the accumulator holds by itself, and the watchdog in the div_main domain drops lock at once. When the reference returns, the sequencer sees the watchdog's flag only through its two-flop synchronizer, and the first two clk_logic edges still step the accumulator at the locked gain with stale decisions. That is at most 2/1024 LSB, and band search then presets the DAC to mid-code, so the logic bench checks the frozen value only while the reference is absent. The flag stays set until the reference domain has answered it, because a reference that returns within two feedback cycles would otherwise clear it before the sequencer saw it.
