* Detector alone, seven comparisons 1 ns apart with set phase errors
* The caller sets e0..e6 (DIV edge minus REF edge) and r0..r6 (PHOK reading times).

* SUPPLIES: DUT alone on VDUT, ramped because the run starts from zero (uic)
Vdd VDD 0 pwl(0 0 100p {vdd})
Vdut VDUT 0 pwl(0 0 100p {vdd})
Vmid MID 0 pwl(0 0 100p {vdd/2})

* PULSE TRAINS: 55 ps pulses from inverters, merged by pmerge cells as in the loop
.param t0=0.5n t1=1.5n t2=2.5n t3=3.5n t4=4.5n t5=5.5n t6=6.5n
Vref ref_source 0 pwl(0 {vdd}
+ {t0} {vdd} {t0+12p} 0 {t0+67p} 0 {t0+79p} {vdd}
+ {t1} {vdd} {t1+12p} 0 {t1+67p} 0 {t1+79p} {vdd}
+ {t2} {vdd} {t2+12p} 0 {t2+67p} 0 {t2+79p} {vdd}
+ {t3} {vdd} {t3+12p} 0 {t3+67p} 0 {t3+79p} {vdd}
+ {t4} {vdd} {t4+12p} 0 {t4+67p} 0 {t4+79p} {vdd}
+ {t5} {vdd} {t5+12p} 0 {t5+67p} 0 {t5+79p} {vdd}
+ {t6} {vdd} {t6+12p} 0 {t6+67p} 0 {t6+79p} {vdd} )
Vdiv div_source 0 pwl(0 {vdd}
+ {t0+e0} {vdd} {t0+e0+12p} 0 {t0+e0+67p} 0 {t0+e0+79p} {vdd}
+ {t1+e1} {vdd} {t1+e1+12p} 0 {t1+e1+67p} 0 {t1+e1+79p} {vdd}
+ {t2+e2} {vdd} {t2+e2+12p} 0 {t2+e2+67p} 0 {t2+e2+79p} {vdd}
+ {t3+e3} {vdd} {t3+e3+12p} 0 {t3+e3+67p} 0 {t3+e3+79p} {vdd}
+ {t4+e4} {vdd} {t4+e4+12p} 0 {t4+e4+67p} 0 {t4+e4+79p} {vdd}
+ {t5+e5} {vdd} {t5+e5+12p} 0 {t5+e5+67p} 0 {t5+e5+79p} {vdd}
+ {t6+e6} {vdd} {t6+e6+12p} 0 {t6+e6+67p} 0 {t6+e6+79p} {vdd} )
Nrefp ref_pulse ref_source VDD VDD pmos_lvt l=20n nfin=2
Nrefn ref_pulse ref_source 0 0 nmos_lvt l=20n nfin=2
Ndivp div_pulse div_source VDD VDD pmos_lvt l=20n nfin=2
Ndivn div_pulse div_source 0 0 nmos_lvt l=20n nfin=2
Xpmerge ref_pulse 0 REFP VDD 0 pmerge
Xpmerge_d div_pulse 0 DIVP VDD 0 pmerge
Cw1 ref_pulse 0 {cwire}
Cw2 div_pulse 0 {cwire}

* DETECTOR
Xpfd REFP DIVP UP UPB DN DNB PHOK VDUT 0 pfd

* LOADS: pump switch gates, four lvt nfin=2 gates an output; PHOK into one logic gate
Nlup1 MID UP 0 0 nmos_lvt l=20n nfin=2
Nlup2 MID UP 0 0 nmos_lvt l=20n nfin=2
Nlup3 MID UP VDD VDD pmos_lvt l=20n nfin=2
Nlup4 MID UP VDD VDD pmos_lvt l=20n nfin=2
Nlupb1 MID UPB 0 0 nmos_lvt l=20n nfin=2
Nlupb2 MID UPB 0 0 nmos_lvt l=20n nfin=2
Nlupb3 MID UPB VDD VDD pmos_lvt l=20n nfin=2
Nlupb4 MID UPB VDD VDD pmos_lvt l=20n nfin=2
Nldn1 MID DN 0 0 nmos_lvt l=20n nfin=2
Nldn2 MID DN 0 0 nmos_lvt l=20n nfin=2
Nldn3 MID DN VDD VDD pmos_lvt l=20n nfin=2
Nldn4 MID DN VDD VDD pmos_lvt l=20n nfin=2
Nldnb1 MID DNB 0 0 nmos_lvt l=20n nfin=2
Nldnb2 MID DNB 0 0 nmos_lvt l=20n nfin=2
Nldnb3 MID DNB VDD VDD pmos_lvt l=20n nfin=2
Nldnb4 MID DNB VDD VDD pmos_lvt l=20n nfin=2
Nlhp phok_load PHOK VDD VDD pmos_lvt l=20n nfin=1
Nlhn phok_load PHOK 0 0 nmos_lvt l=20n nfin=1

.options method=trap
.tran 1p 7.4n uic

* EACH COMPARISON
.meas tran delta0 trig v(REFP) val={vdd/2} rise=1 from={t0-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t0-0.4n}
.meas tran phok0 find v(PHOK) at={r0}
.meas tran delta1 trig v(REFP) val={vdd/2} rise=1 from={t1-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t1-0.4n}
.meas tran phok1 find v(PHOK) at={r1}
.meas tran delta2 trig v(REFP) val={vdd/2} rise=1 from={t2-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t2-0.4n}
.meas tran phok2 find v(PHOK) at={r2}
.meas tran delta3 trig v(REFP) val={vdd/2} rise=1 from={t3-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t3-0.4n}
.meas tran phok3 find v(PHOK) at={r3}
.meas tran delta4 trig v(REFP) val={vdd/2} rise=1 from={t4-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t4-0.4n}
.meas tran phok4 find v(PHOK) at={r4}
.meas tran delta5 trig v(REFP) val={vdd/2} rise=1 from={t5-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t5-0.4n}
.meas tran phok5 find v(PHOK) at={r5}
.meas tran delta6 trig v(REFP) val={vdd/2} rise=1 from={t6-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t6-0.4n}
.meas tran phok6 find v(PHOK) at={r6}

* ZERO ERROR (comparison 1)
.meas tran up_width trig v(UP) val={vdd/2} rise=1 from={t1-0.4n} targ v(UP) val={vdd/2} fall=1 from={t1-0.4n}
.meas tran dn_width trig v(DN) val={vdd/2} rise=1 from={t1-0.4n} targ v(DN) val={vdd/2} fall=1 from={t1-0.4n}
.meas tran upb_width trig v(UPB) val={vdd/2} fall=1 from={t1-0.4n} targ v(UPB) val={vdd/2} rise=1 from={t1-0.4n}
.meas tran dnb_width trig v(DNB) val={vdd/2} fall=1 from={t1-0.4n} targ v(DNB) val={vdd/2} rise=1 from={t1-0.4n}
.meas tran up_peak max v(UP) from={t1-0.4n} to={t1+0.4n}
.meas tran dn_peak max v(DN) from={t1-0.4n} to={t1+0.4n}
.meas tran upb_floor min v(UPB) from={t1-0.4n} to={t1+0.4n}
.meas tran dnb_floor min v(DNB) from={t1-0.4n} to={t1+0.4n}
.meas tran up_skew_rise trig v(UP) val={vdd/2} rise=1 from={t1-0.4n} targ v(UPB) val={vdd/2} fall=1 from={t1-0.4n}
.meas tran up_skew_fall trig v(UP) val={vdd/2} fall=1 from={t1-0.4n} targ v(UPB) val={vdd/2} rise=1 from={t1-0.4n}
.meas tran dn_skew_rise trig v(DN) val={vdd/2} rise=1 from={t1-0.4n} targ v(DNB) val={vdd/2} fall=1 from={t1-0.4n}
.meas tran dn_skew_fall trig v(DN) val={vdd/2} fall=1 from={t1-0.4n} targ v(DNB) val={vdd/2} rise=1 from={t1-0.4n}
.meas tran reset_width trig v(xpfd.rst) val={vdd/2} rise=1 from={t1-0.4n} targ v(xpfd.rst) val={vdd/2} fall=1 from={t1-0.4n}
.meas tran ref_to_up trig v(REFP) val={vdd/2} rise=1 from={t1-0.4n} targ v(UP) val={vdd/2} rise=1 from={t1-0.4n}
.end
