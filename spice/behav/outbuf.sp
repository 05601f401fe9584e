.subckt outbuf IN EN CLKOUT VDD VSS
* INPUT BRIDGES
Ain [IN EN] [clock enable] outbuf_sense
.model outbuf_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1p fall_delay=0.1p)

* GATE
* EN passes only while the clock is low, so CLKOUT never gets a short pulse.
Alow clock clock_low outbuf_not
.model outbuf_not d_inverter(rise_delay=1p fall_delay=1p)
Ahold enable clock_low null null held null outbuf_latch
.model outbuf_latch d_dlatch(data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p)
Apass [clock held] gated outbuf_and
.model outbuf_and d_and(rise_delay=8p fall_delay=8p)

* OUTPUT
Aout [gated] [CLKOUT] outbuf_drive
.model outbuf_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=12p t_fall=12p)
.ends outbuf
