* ---------------------------------------------------------------------------
* refbuf.sp: behavioural reference flop and logic clock
* ---------------------------------------------------------------------------

.subckt refbuf vdd vss ref div_half ref_t ref_c clk_logic

* ---------------------------------------------------------------- models
* The flop card is the same in divider.sp, so clock-to-output delays cancel.
.model tobit   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model flop    d_dff(clk_delay=80e-12 set_delay=80e-12 reset_delay=80e-12 rise_delay=1e-12 fall_delay=1e-12)
.model inv     d_inverter(rise_delay=60e-12 fall_delay=60e-12)
.model high    d_pullup(load=0)

* ---------------------------------------------------------------- logic
Ain [ref div_half] [ref_bit half_bit] tobit
Aone one high
Aflop one ref_bit NULL half_bit true_bit comp_bit flop
Aclock ref_bit clock_bit inv
Aout [true_bit comp_bit clock_bit] [ref_t ref_c clk_logic] tolevel

.ends refbuf
