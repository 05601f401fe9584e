* Detector alone, 24 comparisons 1 ns apart with set phase errors
* The caller sets e0..e23 (DIV edge minus REF edge), r0..r23 (PHOK reading times) and two
* spans (a0 to a1, b0 to b1) over which PHOK's lowest level is read.

* SUPPLIES: DUT alone on VDUT, ramped because the run starts from zero (uic)
Vdd VDD 0 pwl(0 0 100p {vdd})
Vdut VDUT 0 pwl(0 0 100p {vdd})
Vmid MID 0 pwl(0 0 100p {vdd/2})

* PULSE TRAINS: 55 ps pulses from inverters, merged by pmerge cells as in the loop
.param t0=0.5n t1=1.5n t2=2.5n t3=3.5n t4=4.5n t5=5.5n t6=6.5n t7=7.5n
.param t8=8.5n t9=9.5n t10=10.5n t11=11.5n t12=12.5n t13=13.5n t14=14.5n t15=15.5n
.param t16=16.5n t17=17.5n t18=18.5n t19=19.5n t20=20.5n t21=21.5n t22=22.5n t23=23.5n
Vref ref_source 0 pwl(0 {vdd}
+ {t0} {vdd} {t0+12p} 0 {t0+67p} 0 {t0+79p} {vdd}
+ {t1} {vdd} {t1+12p} 0 {t1+67p} 0 {t1+79p} {vdd}
+ {t2} {vdd} {t2+12p} 0 {t2+67p} 0 {t2+79p} {vdd}
+ {t3} {vdd} {t3+12p} 0 {t3+67p} 0 {t3+79p} {vdd}
+ {t4} {vdd} {t4+12p} 0 {t4+67p} 0 {t4+79p} {vdd}
+ {t5} {vdd} {t5+12p} 0 {t5+67p} 0 {t5+79p} {vdd}
+ {t6} {vdd} {t6+12p} 0 {t6+67p} 0 {t6+79p} {vdd}
+ {t7} {vdd} {t7+12p} 0 {t7+67p} 0 {t7+79p} {vdd}
+ {t8} {vdd} {t8+12p} 0 {t8+67p} 0 {t8+79p} {vdd}
+ {t9} {vdd} {t9+12p} 0 {t9+67p} 0 {t9+79p} {vdd}
+ {t10} {vdd} {t10+12p} 0 {t10+67p} 0 {t10+79p} {vdd}
+ {t11} {vdd} {t11+12p} 0 {t11+67p} 0 {t11+79p} {vdd}
+ {t12} {vdd} {t12+12p} 0 {t12+67p} 0 {t12+79p} {vdd}
+ {t13} {vdd} {t13+12p} 0 {t13+67p} 0 {t13+79p} {vdd}
+ {t14} {vdd} {t14+12p} 0 {t14+67p} 0 {t14+79p} {vdd}
+ {t15} {vdd} {t15+12p} 0 {t15+67p} 0 {t15+79p} {vdd}
+ {t16} {vdd} {t16+12p} 0 {t16+67p} 0 {t16+79p} {vdd}
+ {t17} {vdd} {t17+12p} 0 {t17+67p} 0 {t17+79p} {vdd}
+ {t18} {vdd} {t18+12p} 0 {t18+67p} 0 {t18+79p} {vdd}
+ {t19} {vdd} {t19+12p} 0 {t19+67p} 0 {t19+79p} {vdd}
+ {t20} {vdd} {t20+12p} 0 {t20+67p} 0 {t20+79p} {vdd}
+ {t21} {vdd} {t21+12p} 0 {t21+67p} 0 {t21+79p} {vdd}
+ {t22} {vdd} {t22+12p} 0 {t22+67p} 0 {t22+79p} {vdd}
+ {t23} {vdd} {t23+12p} 0 {t23+67p} 0 {t23+79p} {vdd} )
Vdiv div_source 0 pwl(0 {vdd}
+ {t0+e0} {vdd} {t0+e0+12p} 0 {t0+e0+67p} 0 {t0+e0+79p} {vdd}
+ {t1+e1} {vdd} {t1+e1+12p} 0 {t1+e1+67p} 0 {t1+e1+79p} {vdd}
+ {t2+e2} {vdd} {t2+e2+12p} 0 {t2+e2+67p} 0 {t2+e2+79p} {vdd}
+ {t3+e3} {vdd} {t3+e3+12p} 0 {t3+e3+67p} 0 {t3+e3+79p} {vdd}
+ {t4+e4} {vdd} {t4+e4+12p} 0 {t4+e4+67p} 0 {t4+e4+79p} {vdd}
+ {t5+e5} {vdd} {t5+e5+12p} 0 {t5+e5+67p} 0 {t5+e5+79p} {vdd}
+ {t6+e6} {vdd} {t6+e6+12p} 0 {t6+e6+67p} 0 {t6+e6+79p} {vdd}
+ {t7+e7} {vdd} {t7+e7+12p} 0 {t7+e7+67p} 0 {t7+e7+79p} {vdd}
+ {t8+e8} {vdd} {t8+e8+12p} 0 {t8+e8+67p} 0 {t8+e8+79p} {vdd}
+ {t9+e9} {vdd} {t9+e9+12p} 0 {t9+e9+67p} 0 {t9+e9+79p} {vdd}
+ {t10+e10} {vdd} {t10+e10+12p} 0 {t10+e10+67p} 0 {t10+e10+79p} {vdd}
+ {t11+e11} {vdd} {t11+e11+12p} 0 {t11+e11+67p} 0 {t11+e11+79p} {vdd}
+ {t12+e12} {vdd} {t12+e12+12p} 0 {t12+e12+67p} 0 {t12+e12+79p} {vdd}
+ {t13+e13} {vdd} {t13+e13+12p} 0 {t13+e13+67p} 0 {t13+e13+79p} {vdd}
+ {t14+e14} {vdd} {t14+e14+12p} 0 {t14+e14+67p} 0 {t14+e14+79p} {vdd}
+ {t15+e15} {vdd} {t15+e15+12p} 0 {t15+e15+67p} 0 {t15+e15+79p} {vdd}
+ {t16+e16} {vdd} {t16+e16+12p} 0 {t16+e16+67p} 0 {t16+e16+79p} {vdd}
+ {t17+e17} {vdd} {t17+e17+12p} 0 {t17+e17+67p} 0 {t17+e17+79p} {vdd}
+ {t18+e18} {vdd} {t18+e18+12p} 0 {t18+e18+67p} 0 {t18+e18+79p} {vdd}
+ {t19+e19} {vdd} {t19+e19+12p} 0 {t19+e19+67p} 0 {t19+e19+79p} {vdd}
+ {t20+e20} {vdd} {t20+e20+12p} 0 {t20+e20+67p} 0 {t20+e20+79p} {vdd}
+ {t21+e21} {vdd} {t21+e21+12p} 0 {t21+e21+67p} 0 {t21+e21+79p} {vdd}
+ {t22+e22} {vdd} {t22+e22+12p} 0 {t22+e22+67p} 0 {t22+e22+79p} {vdd}
+ {t23+e23} {vdd} {t23+e23+12p} 0 {t23+e23+67p} 0 {t23+e23+79p} {vdd} )
Nrefp ref_pulse ref_source VDD VDD pmos_lvt l=20n nfin=2
Nrefn ref_pulse ref_source 0 0 nmos_lvt l=20n nfin=2
Ndivp div_pulse div_source VDD VDD pmos_lvt l=20n nfin=2
Ndivn div_pulse div_source 0 0 nmos_lvt l=20n nfin=2
Xpmerge ref_pulse 0 REFP VDD 0 pmerge
Xpmerge_d div_pulse 0 DIVP VDD 0 pmerge
Cw1 ref_pulse 0 {cwire_layout}
Cw2 div_pulse 0 {cwire_layout}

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

.options method=trap
* max step just under 1 ps: on the edges' 1 ps grid one run stopped 1e-24 s short of an edge
.tran 1p 24.4n 0 0.999p uic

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
.meas tran delta7 trig v(REFP) val={vdd/2} rise=1 from={t7-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t7-0.4n}
.meas tran phok7 find v(PHOK) at={r7}
.meas tran delta8 trig v(REFP) val={vdd/2} rise=1 from={t8-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t8-0.4n}
.meas tran phok8 find v(PHOK) at={r8}
.meas tran delta9 trig v(REFP) val={vdd/2} rise=1 from={t9-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t9-0.4n}
.meas tran phok9 find v(PHOK) at={r9}
.meas tran delta10 trig v(REFP) val={vdd/2} rise=1 from={t10-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t10-0.4n}
.meas tran phok10 find v(PHOK) at={r10}
.meas tran delta11 trig v(REFP) val={vdd/2} rise=1 from={t11-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t11-0.4n}
.meas tran phok11 find v(PHOK) at={r11}
.meas tran delta12 trig v(REFP) val={vdd/2} rise=1 from={t12-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t12-0.4n}
.meas tran phok12 find v(PHOK) at={r12}
.meas tran delta13 trig v(REFP) val={vdd/2} rise=1 from={t13-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t13-0.4n}
.meas tran phok13 find v(PHOK) at={r13}
.meas tran delta14 trig v(REFP) val={vdd/2} rise=1 from={t14-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t14-0.4n}
.meas tran phok14 find v(PHOK) at={r14}
.meas tran delta15 trig v(REFP) val={vdd/2} rise=1 from={t15-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t15-0.4n}
.meas tran phok15 find v(PHOK) at={r15}
.meas tran delta16 trig v(REFP) val={vdd/2} rise=1 from={t16-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t16-0.4n}
.meas tran phok16 find v(PHOK) at={r16}
.meas tran delta17 trig v(REFP) val={vdd/2} rise=1 from={t17-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t17-0.4n}
.meas tran phok17 find v(PHOK) at={r17}
.meas tran delta18 trig v(REFP) val={vdd/2} rise=1 from={t18-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t18-0.4n}
.meas tran phok18 find v(PHOK) at={r18}
.meas tran delta19 trig v(REFP) val={vdd/2} rise=1 from={t19-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t19-0.4n}
.meas tran phok19 find v(PHOK) at={r19}
.meas tran delta20 trig v(REFP) val={vdd/2} rise=1 from={t20-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t20-0.4n}
.meas tran phok20 find v(PHOK) at={r20}
.meas tran delta21 trig v(REFP) val={vdd/2} rise=1 from={t21-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t21-0.4n}
.meas tran phok21 find v(PHOK) at={r21}
.meas tran delta22 trig v(REFP) val={vdd/2} rise=1 from={t22-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t22-0.4n}
.meas tran phok22 find v(PHOK) at={r22}
.meas tran delta23 trig v(REFP) val={vdd/2} rise=1 from={t23-0.4n} targ v(DIVP) val={vdd/2} rise=1 from={t23-0.4n}
.meas tran phok23 find v(PHOK) at={r23}

* PHOK SPANS
.meas tran phok_min_a min v(PHOK) from={a0} to={a1}
.meas tran phok_min_b min v(PHOK) from={b0} to={b1}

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
* EDGES INTO THE PUMP (comparison 1): half-supply crossings, 20-80% times
.meas tran up_rise_at when v(UP)={vdd/2} rise=1 from={t1-0.4n}
.meas tran up_fall_at when v(UP)={vdd/2} fall=1 from={t1-0.4n}
.meas tran upb_rise_at when v(UPB)={vdd/2} rise=1 from={t1-0.4n}
.meas tran upb_fall_at when v(UPB)={vdd/2} fall=1 from={t1-0.4n}
.meas tran dn_rise_at when v(DN)={vdd/2} rise=1 from={t1-0.4n}
.meas tran dn_fall_at when v(DN)={vdd/2} fall=1 from={t1-0.4n}
.meas tran dnb_rise_at when v(DNB)={vdd/2} rise=1 from={t1-0.4n}
.meas tran dnb_fall_at when v(DNB)={vdd/2} fall=1 from={t1-0.4n}
.meas tran up_rise_time trig v(UP) val={0.2*vdd} rise=1 from={t1-0.4n} targ v(UP) val={0.8*vdd} rise=1 from={t1-0.4n}
.meas tran up_fall_time trig v(UP) val={0.8*vdd} fall=1 from={t1-0.4n} targ v(UP) val={0.2*vdd} fall=1 from={t1-0.4n}
.meas tran upb_rise_time trig v(UPB) val={0.2*vdd} rise=1 from={t1-0.4n} targ v(UPB) val={0.8*vdd} rise=1 from={t1-0.4n}
.meas tran upb_fall_time trig v(UPB) val={0.8*vdd} fall=1 from={t1-0.4n} targ v(UPB) val={0.2*vdd} fall=1 from={t1-0.4n}
.meas tran dn_rise_time trig v(DN) val={0.2*vdd} rise=1 from={t1-0.4n} targ v(DN) val={0.8*vdd} rise=1 from={t1-0.4n}
.meas tran dn_fall_time trig v(DN) val={0.8*vdd} fall=1 from={t1-0.4n} targ v(DN) val={0.2*vdd} fall=1 from={t1-0.4n}
.meas tran dnb_rise_time trig v(DNB) val={0.2*vdd} rise=1 from={t1-0.4n} targ v(DNB) val={0.8*vdd} rise=1 from={t1-0.4n}
.meas tran dnb_fall_time trig v(DNB) val={0.8*vdd} fall=1 from={t1-0.4n} targ v(DNB) val={0.2*vdd} fall=1 from={t1-0.4n}
.end
