* ---------------------------------------------------------------------------
* detector.sp: behavioural Costas mixers and window flops
* ---------------------------------------------------------------------------

.subckt detector vdd vss ref_t ref_c div_lead div_lag e1 e2 in_window

* ---------------------------------------------------------------- mixers
* Products of input levels, so each pulse edge is an input ramp, placed without
* the event bridges' one-step timing error.
Bwindow window vss V=lvl(v(div_lead,vss))*(1 - lvl(v(div_lag,vss)))
Be1 e1 vss V=v(vdd,vss)*v(window,vss)*lvl(v(ref_c,vss))
Be2 e2 vss V=v(vdd,vss)*v(window,vss)*lvl(v(ref_t,vss))
.func lvl(x) {min(max(x/v(vdd,vss), 0), 1)}

* ---------------------------------------------------------------- window flops
.model tobit   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model flop    d_dff(clk_delay=80e-12 set_delay=80e-12 reset_delay=80e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and     d_and(rise_delay=20e-12 fall_delay=20e-12)

Ain [ref_t div_lead div_lag] [true_bit lead_bit lag_bit] tobit
Aatlead true_bit lead_bit NULL NULL at_lead at_lead_b flop
Aatlag  true_bit lag_bit  NULL NULL at_lag  at_lag_b  flop
Ainside [at_lead_b at_lag] inside and
Aout [inside] [in_window] tolevel

.ends detector
