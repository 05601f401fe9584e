.subckt presc23 CK MC OUT VDD VSS
* INPUT BRIDGES
Ain [CK MC] [clock mode] presc23_sense
.model presc23_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1p fall_delay=0.1p)

* STATE
* (first, second) runs 10 -> 01 -> 10 when MC=0 and 10 -> 01 -> 00 -> 10 when MC=1;
* MC is read in state 01, one clock after OUT rises.
Aswallow [second mode] swallow presc23_and
.model presc23_and d_and(rise_delay=2p fall_delay=2p)
Anext [first swallow] next presc23_nor
.model presc23_nor d_nor(rise_delay=2p fall_delay=2p)
Afirst next clock null null first null presc23_flop
Asecond first clock null null second null presc23_flop
.model presc23_flop d_dff(clk_delay=8p set_delay=8p reset_delay=8p ic=0 rise_delay=1p fall_delay=1p)

* OUTPUT
Aout [first] [OUT] presc23_drive
.model presc23_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.ends presc23
