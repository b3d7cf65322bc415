* ---------------------------------------------------------------------------
* divider.sp: behavioural divide-by-N counter with phase retimers
* ---------------------------------------------------------------------------

.subckt divider vdd vss cnt lead main lag ndiv3 ndiv2 ndiv1 ndiv0 rst_n
+ div_lead div_main div_lag div_half

* ---------------------------------------------------------------- models
.model tobit   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
.model flop    d_dff(clk_delay=80e-12 set_delay=80e-12 reset_delay=80e-12 rise_delay=1e-12 fall_delay=1e-12)
.model inv     d_inverter(rise_delay=20e-12 fall_delay=20e-12)
.model and     d_and(rise_delay=20e-12 fall_delay=20e-12)
.model or      d_or(rise_delay=20e-12 fall_delay=20e-12)
.model xor     d_xor(rise_delay=20e-12 fall_delay=20e-12)
.model xnor    d_xnor(rise_delay=20e-12 fall_delay=20e-12)

* ---------------------------------------------------------------- inputs
Ain [cnt lead main lag rst_n ndiv3 ndiv2 ndiv1 ndiv0]
+ [cnt_bit lead_bit main_bit lag_bit run_bit n3 n2 n1 n0] tobit
Aclear run_bit clear inv

* ---------------------------------------------------------------- count 1..N
* The state counts cnt edges from 1 to N and wraps to 1. Reset leaves it at 0.
Aq0 d0 cnt_bit NULL clear q0 q0b flop
Aq1 d1 cnt_bit NULL clear q1 q1b flop
Aq2 d2 cnt_bit NULL clear q2 q2b flop
Aq3 d3 cnt_bit NULL clear q3 q3b flop

Ainc1 [q1 q0] i1 xor
Acarry1 [q1 q0] c1 and
Ainc2 [q2 c1] i2 xor
Acarry2 [q2 q1 q0] c2 and
Ainc3 [q3 c2] i3 xor

Aeq0 [q0 n0] e0 xnor
Aeq1 [q1 n1] e1 xnor
Aeq2 [q2 n2] e2 xnor
Aeq3 [q3 n3] e3 xnor
Aterminal [e0 e1 e2 e3] terminal and
Aterminalb terminal terminal_b inv

Ad0 [terminal q0b] d0 or
Ad1 [terminal_b i1] d1 and
Ad2 [terminal_b i2] d2 and
Ad3 [terminal_b i3] d3 and

* ---------------------------------------------------------------- mid and last
* mid is state floor(N/2), last is state N-1 (the incremented state equals N).
Amid0 [q0 n1] m0 xnor
Amid1 [q1 n2] m1 xnor
Amid2 [q2 n3] m2 xnor
Amid [m0 m1 m2 q3b] mid and
Amidb mid mid_b inv

Alast0 [q0b n0] f0 xnor
Alast1 [i1 n1] f1 xnor
Alast2 [i2 n2] f2 xnor
Alast3 [i3 n3] f3 xnor
Alast [f0 f1 f2 f3] last and
Alastb last last_b inv

* ---------------------------------------------------------------- last flop
* High for states 1 to mid, set on the wrap edge.
Ahold [count_out mid_b] hold and
Adcount [terminal hold] dcount or
Acount dcount cnt_bit NULL clear count_out count_out_b flop

* ---------------------------------------------------------------- half
* High for states mid+1 to N-1, so it falls one cnt cycle before the wrap edge.
Akeep [half last_b] keep and
Adhalf [mid keep] dhalf or
Ahalf dhalf cnt_bit clear NULL half half_b flop

* ---------------------------------------------------------------- retimers
Alead count_out lead_bit NULL clear lead_out lead_out_b flop
Amain count_out main_bit NULL clear main_out main_out_b flop
Alag  count_out lag_bit  NULL clear lag_out  lag_out_b  flop

Aout [lead_out main_out lag_out half] [div_lead div_main div_lag div_half] tolevel

.ends divider
