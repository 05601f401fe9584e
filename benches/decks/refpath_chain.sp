* Reference path and detector, from the differential reference and the divider output to PHOK
* The caller sets t_clk, duty, t_div, t_enoff, t_stop, t_phok (where PHOK starts to be read), the
* windows t_a (a CLK fall) and t_b (the next rise), and t_check (where REFP must stay low once
* pgen_f is disabled).

* SUPPLIES: DUT alone on VDUT and VCED (ced_r), ramped because the run starts from zero (uic)
Vdd VDD 0 pwl(0 0 100p {vdd})
Vdut VDUT 0 pwl(0 0 100p {vdd})
Vced VCED 0 pwl(0 0 100p {vdd})
Vmid MID 0 pwl(0 0 100p {vdd/2})

* REFERENCE: 250 MHz, 50 ps 20-80% edges (83.3 ps 0-100%), through a driver's resistance
.param t_edge=83.33p t_period=4n
Vclk clk_source 0 pulse(0 {vdd} {t_clk} {t_edge} {t_edge} {duty*t_period-t_edge} {t_period})
Vclkb clkb_source 0 pulse({vdd} 0 {t_clk} {t_edge} {t_edge} {duty*t_period-t_edge} {t_period})
Rclk clk_source CLK {150*rscale}
Rclkb clkb_source CLKB {150*rscale}

* DIVIDER OUTPUT: 500 MHz through a divider-like output inverter; DIVB through the top's inverter
Vdiv div_source 0 pulse({vdd} 0 {t_div} 20p 20p {1n-20p} 2n)
Ndivp DIV div_source VDD VDD pmos_lvt l=20n nfin=2
Ndivn DIV div_source 0 0 nmos_lvt l=20n nfin=2
Xdivb DIV DIVB VDD 0 inverter

* FALLBACK ENABLE for pgen_f, from a logic-like inverter
Ven en_source 0 pwl(0 0 {t_enoff} 0 {t_enoff+20p} {vdd})
Nenp ENF en_source VDD VDD pmos_lvt l=20n nfin=1
Nenn ENF en_source 0 0 nmos_lvt l=20n nfin=1

* REFERENCE PATH
Xced_r CLK CLKB CR VCED 0 ced
Xced_f CLKB CLK CF VDUT 0 ced
Xpgen_r CR VDUT PR VDUT 0 pgen
Xpgen_f CF ENF PF VDUT 0 pgen
Xpmerge PR PF REFP VDUT 0 pmerge

* DIVIDER PATH
Xced_d DIV DIVB CD VDUT 0 ced
Xpgen_d CD VDUT PD VDUT 0 pgen
Xpmerge_d PD 0 DIVP VDUT 0 pmerge

* DETECTOR
Xpfd REFP DIVP UP UPB DN DNB PHOK VDUT 0 pfd

* LOADS: the pump's own steering switches (cp_steering, taken from cp by the bench) at code 16 and
* VDD - VCTRL 0.435 V. Sources stand in for the filter and the dummy followers on the drains and for
* the code's sinks and sources on the common nodes; these come up after the detector has settled.
Xload UP UPB DN DNB VP VI dummy_p dummy_i nsp psp nsi psi VDD 0 cp_steering
Vvp VP 0 pwl(0 0 100p {vdd-vsg_load})
Vvi VI 0 pwl(0 0 100p {vdd-vsg_load})
Vdummy_p dummy_p 0 pwl(0 0 100p {vdd-vsg_load})
Vdummy_i dummy_i 0 pwl(0 0 100p {vdd-vsg_load})
Insp nsp 0 pwl(0 0 200p 0 300p {i_load})
Insi nsi 0 pwl(0 0 200p 0 300p {i_load})
Ipsp VDD psp pwl(0 0 200p 0 300p {i_load})
Ipsi VDD psi pwl(0 0 200p 0 300p {i_load})
Cwl1 nsp 0 {cwire_layout}
Cwl2 nsi 0 {cwire_layout}
Cwl3 psp 0 {cwire_layout}
Cwl4 psi 0 {cwire_layout}
* PHOK into one logic gate
Nlhp phok_load PHOK VDD VDD pmos_lvt l=20n nfin=1
Nlhn phok_load PHOK 0 0 nmos_lvt l=20n nfin=1
Cw1 CLK 0 {cwire_layout}
Cw2 CLKB 0 {cwire_layout}
Cw3 DIV 0 {cwire_layout}
Cw4 ENF 0 {cwire_layout}

.options method=trap
.tran 1p {t_stop} uic

* FALLING CLK EDGE (window t_a), RISING EDGE (window t_b)
.meas tran ced_delay_fall trig par('v(CLK)-v(CLKB)') val=0 fall=1 from={t_a} targ v(CF) val={vdd/2} rise=1 from={t_a}
.meas tran ced_delay_rise trig par('v(CLK)-v(CLKB)') val=0 rise=1 from={t_b} targ v(CR) val={vdd/2} rise=1 from={t_b}
.meas tran pgen_width_fall trig v(PF) val={vdd/2} rise=1 from={t_a} targ v(PF) val={vdd/2} fall=1 from={t_a}
.meas tran pgen_width_rise trig v(PR) val={vdd/2} rise=1 from={t_b} targ v(PR) val={vdd/2} fall=1 from={t_b}
.meas tran refp_delay_fall trig par('v(CLK)-v(CLKB)') val=0 fall=1 from={t_a} targ v(REFP) val={vdd/2} rise=1 from={t_a}
.meas tran refp_delay_rise trig par('v(CLK)-v(CLKB)') val=0 rise=1 from={t_b} targ v(REFP) val={vdd/2} rise=1 from={t_b}
.meas tran pgen_quiet max v(PR) from={t_b+0.55n} to={t_b+0.95n}
.meas tran refp_width_rise trig v(REFP) val={vdd/2} rise=1 from={t_b} targ v(REFP) val={vdd/2} fall=1 from={t_b}
.meas tran divp_delay trig v(DIV) val={vdd/2} rise=1 from={t_b-0.3n} targ v(DIVP) val={vdd/2} rise=1 from={t_b-0.3n}
.meas tran divp_width trig v(DIVP) val={vdd/2} rise=1 from={t_b-0.3n} targ v(DIVP) val={vdd/2} fall=1 from={t_b-0.3n}
.meas tran div_source_delay trig v(div_source) val={vdd/2} fall=1 from={t_b-0.3n} targ v(DIV) val={vdd/2} rise=1 from={t_b-0.3n}
.meas tran delta_fall trig v(REFP) val={vdd/2} rise=1 from={t_a} targ v(DIVP) val={vdd/2} rise=1 from={t_a-0.3n}
.meas tran delta_rise trig v(REFP) val={vdd/2} rise=1 from={t_b} targ v(DIVP) val={vdd/2} rise=1 from={t_b-0.3n}
.meas tran refp_fall_at when v(REFP)={vdd/2} rise=1 from={t_a}
.meas tran refp_rise_at when v(REFP)={vdd/2} rise=1 from={t_b}
.meas tran divp_at when v(DIVP)={vdd/2} rise=1 from={t_b-0.3n}
.meas tran phok_min min v(PHOK) from={t_phok} to={t_stop}
.meas tran supply_current avg i(Vdut) from={t_a-1n} to={t_a+3n}
.meas tran ced_current avg i(Vced) from={t_a-1n} to={t_a+3n}
.meas tran refp_fallback max v(REFP) from={t_check} to={t_stop}
.end
