.subckt oscdiv VBP DIVPRE VDD VSS
* OSCILLATOR AND DIVIDER
* One d_osc runs at the ring's frequency over N, from the table oscdiv_table that the loop bench
* fits to the oscillator bench at its corner (ring frequency over VBP in the chosen band).
* Its output is DIVPRE directly: the settling run never resolves the ring's own 4 GHz edges.
Aosc VBP divided oscdiv_table
Aout [divided] [DIVPRE] oscdiv_drive
.model oscdiv_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
.ends oscdiv
