.subckt swallow CK DIVM0 DIVM1 DIVS OUT MC VDD VSS
* INPUT BRIDGES
Ain [CK DIVM0 DIVM1 DIVS] [clock m0 m1 s] swallow_sense
.model swallow_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1p fall_delay=0.1p)

* LAST COUNT
* The count runs 0 .. M-1 with M = DIVM+2; last is count = DIVM+1.
Alast0 m0 last0 swallow_not
Alast1 [m1 m0] last1 swallow_or
Amatch0 [count0 last0] match0 swallow_xnor
Amatch1 [count1 last1] match1 swallow_xnor
Aterminal [match0 match1] terminal swallow_and

* NEXT COUNT
Anext0 [count0 terminal] next0 swallow_nor
Acarry [count1 count0] carry swallow_xor
Akeep terminal keep swallow_not
Anext1 [carry keep] next1 swallow_and
Acount0 next0 clock null null count0 count0_n swallow_flop
Acount1 next1 clock null null count1 count1_n swallow_flop
* OUT is high through count 0
Aframe terminal clock null null frame null swallow_flop

* MODULUS
* MC=1 for the first S prescaler cycles of a frame (S = DIVS, 0 or 1)
Amode [s count0_n count1_n] mode swallow_and

.model swallow_not d_inverter(rise_delay=2p fall_delay=2p)
.model swallow_or d_or(rise_delay=2p fall_delay=2p)
.model swallow_nor d_nor(rise_delay=2p fall_delay=2p)
.model swallow_and d_and(rise_delay=2p fall_delay=2p)
.model swallow_xor d_xor(rise_delay=2p fall_delay=2p)
.model swallow_xnor d_xnor(rise_delay=2p fall_delay=2p)
.model swallow_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)

* OUTPUTS
Aout [frame mode] [OUT MC] swallow_drive
.model swallow_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.ends swallow
