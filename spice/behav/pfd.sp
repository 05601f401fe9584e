.subckt pfd REF DIV UP UPB DN DNB PHOK VDD VSS
* INPUT BRIDGES
Aref [REF DIV] [ref_d div_d] pfd_sense
.model pfd_sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1p fall_delay=0.1p)
Ahigh high pfd_high
.model pfd_high d_pullup(load=0)

* TRI-STATE CORE
Aup high ref_d null reset up_d upb_d pfd_flop
Adn high div_d null reset dn_d dnb_d pfd_flop
.model pfd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=0.5p fall_delay=0.5p)
* reset 30 ps after both are high, released at once
Areset [up_d dn_d] reset pfd_reset
.model pfd_reset d_and(rise_delay=30p fall_delay=1p)

* PHOK
* A pulse on UP or DN longer than 82 ps (52 ps of error plus the reset) resets PHOK;
* the end of the next pulse shorter than that sets it again.
Aeither [up_d dn_d] either pfd_or
.model pfd_or d_or(rise_delay=0.5p fall_delay=0.5p)
Awidth [either] [either_a] pfd_width
Rwidth either_a width 1k
* tau 118 ps: half swing after 82 ps
Cwidth width 0 118f
.model pfd_width dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
Along [width] [long] pfd_long
.model pfd_long adc_bridge(in_low=0.5 in_high=0.5 rise_delay=0.1p fall_delay=0.1p)
Ashort long short pfd_not
Aend either ending pfd_not
.model pfd_not d_inverter(rise_delay=0.5p fall_delay=0.5p)
Aphok short ending null long phok_d null pfd_flag
.model pfd_flag d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=0.5p fall_delay=0.5p)

* OUTPUTS
Aout [up_d upb_d dn_d dnb_d phok_d] [UP UPB DN DNB PHOK] pfd_drive
.model pfd_drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5p t_fall=5p)
.ends pfd
