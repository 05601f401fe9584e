* model_path: reference and divider pulse paths into the detector, and the detector's reset
* CLK rises at 0, falls at t_a, rises at t_b and falls at t_b + 1n. DIV rises t_late after the
* first three, so the detector starts from a known state, and t_late before the last (DIVP first).
* Edges 1 ns apart keep the run short; the paths settle well within that.
.param t_a=1n t_b=2n t_late=0.12n t_stop=3.4n

* SUPPLIES, RAMPED FROM ZERO (uic)
Vdd VDD 0 pwl(0 0 100p {vdd})

* REFERENCE: 50 ps 20-80% edges (83.3 ps 0-100%), through a driver's resistance
.param t_edge=83.33p t_period=2n
Vclk clk_source 0 pulse(0 {vdd} {t_b-t_period} {t_edge} {t_edge} {t_a-t_b+t_period-t_edge} {t_period})
Vclkb clkb_source 0 pulse({vdd} 0 {t_b-t_period} {t_edge} {t_edge} {t_a-t_b+t_period-t_edge} {t_period})
Rclk clk_source CLK {150*rscale}
Rclkb clkb_source CLKB {150*rscale}

* DIVIDER OUTPUT through a divider-like inverter; DIVB through the top's inverter
Vdiv div_source 0 pwl(0 {vdd} {t_late-20p} {vdd} {t_late} 0 {t_late+0.5n-20p} 0 {t_late+0.5n} {vdd}
+ {t_a+t_late-20p} {vdd} {t_a+t_late} 0 {t_a+t_late+0.5n-20p} 0 {t_a+t_late+0.5n} {vdd}
+ {t_b+t_late-20p} {vdd} {t_b+t_late} 0 {t_b+t_late+0.5n-20p} 0 {t_b+t_late+0.5n} {vdd}
+ {t_b+1n-t_late-20p} {vdd} {t_b+1n-t_late} 0)
Ndivp DIV div_source VDD VDD pmos_lvt l=20n nfin=2
Ndivn DIV div_source 0 0 nmos_lvt l=20n nfin=2
Xdivb DIV DIVB VDD 0 inverter

* REFERENCE PATH
Xced_r CLK CLKB CR VDD 0 ced
Xced_f CLKB CLK CF VDD 0 ced
Xpgen_r CR VDD PR VDD 0 pgen
Xpgen_f CF VDD PF VDD 0 pgen
Xpmerge PR PF REFP VDD 0 pmerge

* DIVIDER PATH
Xced_d DIV DIVB CD VDD 0 ced
Xpgen_d CD VDD PD VDD 0 pgen
Xpmerge_d PD 0 DIVP VDD 0 pmerge

* DETECTOR
Xpfd REFP DIVP UP UPB DN DNB PHOK VDD 0 pfd

* LOADS: the pump's own steering switches (cp_steering, taken from the cells' cp), biased at
* vsg_load and i_load as in the refpath bench's detector deck. Sources stand in for the filter and
* the dummy followers on the drains and for the code's sinks and sources on the common nodes.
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

.options method=trap
.tran 1p {t_stop} 0 2p uic

* PULSE PATHS
.meas tran ref_fall trig par('v(CLK)-v(CLKB)') val=0 fall=1 from={t_a-0.2n} targ v(REFP) val={vdd/2} rise=1 from={t_a-0.2n}
.meas tran ref_rise trig par('v(CLK)-v(CLKB)') val=0 rise=1 from={t_b-0.2n} targ v(REFP) val={vdd/2} rise=1 from={t_b-0.2n}
.meas tran div_rise trig v(DIV) val={vdd/2} rise=1 from={t_b-0.2n} targ v(DIVP) val={vdd/2} rise=1 from={t_b-0.2n}

* DETECTOR: REFP FIRST, THEN DIVP FIRST
.meas tran ref_to_up trig v(REFP) val={vdd/2} rise=1 from={t_b-0.2n} targ v(UP) val={vdd/2} rise=1 from={t_b-0.2n}
.meas tran div_to_dn trig v(DIVP) val={vdd/2} rise=1 from={t_b-0.2n} targ v(DN) val={vdd/2} rise=1 from={t_b-0.2n}
.meas tran reset_up trig v(DN) val={vdd/2} rise=1 from={t_b-0.2n} targ v(UP) val={vdd/2} fall=1 from={t_b-0.2n}
.meas tran reset_dn trig v(UP) val={vdd/2} rise=1 from={t_b+0.7n} targ v(DN) val={vdd/2} fall=1 from={t_b+0.7n}
.meas tran div_to_dn_lead trig v(DIVP) val={vdd/2} rise=1 from={t_b+0.7n} targ v(DN) val={vdd/2} rise=1 from={t_b+0.7n}
.meas tran ref_to_up_lag trig v(REFP) val={vdd/2} rise=1 from={t_b+0.7n} targ v(UP) val={vdd/2} rise=1 from={t_b+0.7n}
.end
