* ---------------------------------------------------------------------------
* sampler.sp: behavioural pulse-width integrator and decision latch
* ---------------------------------------------------------------------------

.subckt sampler vdd vss e1 e2 div_lag late

* ---------------------------------------------------------------- models
.model tobit   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model flop    d_dff(clk_delay=80e-12 set_delay=80e-12 reset_delay=80e-12 rise_delay=1e-12 fall_delay=1e-12)
.model fire    d_buffer(rise_delay=100e-12 fall_delay=100e-12)

* ---------------------------------------------------------------- integrators
* 1 mA into 1 pF, so 1 ps of pulse width is 1 mV. Reset runs while div_lag
* is low and the window is shut, with a 0.5 ns time constant. The window is
* read from the sum of the pulses because both are half high at the handover
* from e1 to e2. A reset gated by each pulse alone bleeds the early capacitor
* there and moves the lock point early.
.param rate=1e-3 reset_g=2e-3
Bfirst  vss early I=rate*v(e1,vss)/v(vdd,vss) - reset_g*v(early,vss)*v(clear,vss)
Bsecond vss late_cap I=rate*v(e2,vss)/v(vdd,vss) - reset_g*v(late_cap,vss)*v(clear,vss)
Bclear clear vss V=(1 - v(div_lag,vss)/v(vdd,vss))*max(0, 1 - 4*(v(e1,vss) + v(e2,vss))/v(vdd,vss))
Cearly early vss 1p
Clate late_cap vss 1p
Rearly early vss 1e12
Rlate late_cap vss 1e12

* ---------------------------------------------------------------- latch
* Fired 100 ps after div_lag rises, and held until the next firing.
Bcompare compare vss V=0.5*v(vdd,vss)*(1 + tanh((v(late_cap,vss) - v(early,vss))/1e-4))
Ain [compare div_lag] [compare_bit lag_bit] tobit
Afire lag_bit fire_bit fire
Alatch compare_bit fire_bit NULL NULL late_bit late_bit_b flop
Aout [late_bit] [late] tolevel

.ends sampler
