# Benches: operating points with the bias filter's bypass held

The transient benches hold the bias's settle node at vss with `.ic v(xbias.settle)=0`, so that their operating point is taken with the filter's bypass closed. Three failures were met on the way.

## Supply written as a number

The oscillator bench's supply pushing needs the supply moved by 50 mV, and the deck's supply line was first written as a number (`VDD vdd 0 1.2000`) in place of the parameter `{vdd}`. At typ_1p20V_27C and -40 C the start run's operating point then failed (timestep too small, singular matrix at an internal node of the bias's XR2A), while the same deck with `{vdd}` converged. The supply stays `{vdd}` for the corner's own runs, and the pushing runs write `{vdd-0.0500}` and `{vdd+0.0500}`.

## Operating point in reset

The DAC start deck (benches/idac_start.sp) was moved to a held transient operating point, but its rst_n source is a PWL that starts at 0 V, so that operating point was taken in reset and read 652.9 uA in place of 761.8 uA at typ_1p20V_27C. The deck keeps its DC operating point, which takes the source's dc value with rst_n high, and so reads with the bypass open. The open and held points agree within 0.04% (`make bias-filter`).

## Stand-in cells without a DC path

The pump bench's known-answer test (tests/cases/pump/stubs.sp) got a settle node in its stand-in bias. Its held transient operating point then failed on the stand-in taps' floating outputs, and the run fell back to an answer with settle free. Resistors of 1 MOhm to vss on the taps' outputs fixed it, and a test now shows both ratios doubling when the hold is taken out of the deck.
