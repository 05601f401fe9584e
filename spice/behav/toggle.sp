.subckt toggle IN EN OUT VDD VSS
* INPUT BRIDGES
Ain [IN EN] [clock divide] toggle_sense
.model toggle_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1p fall_delay=0.1p)

* DIVIDER
Ahalf half_n clock null null half half_n toggle_flop
.model toggle_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p)

* SELECT
* EN=1 gives IN/2, EN=0 passes IN; both paths go through two gates
Apass_n divide divide_n toggle_not
.model toggle_not d_inverter(rise_delay=1p fall_delay=1p)
Aslow [half divide] slow toggle_and
Afast [clock divide_n] fast toggle_and
.model toggle_and d_and(rise_delay=3p fall_delay=3p)
Aselect [slow fast] selected toggle_or
.model toggle_or d_or(rise_delay=3p fall_delay=3p)

* OUTPUT
Aout [selected] [OUT] toggle_drive
.model toggle_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10p t_fall=10p)
.ends toggle
