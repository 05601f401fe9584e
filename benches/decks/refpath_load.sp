* Gate charge of the pump's steering switches on each detector output, and of one dummy fin
* Each net swings rail to rail in 6 ps and back, complementary nets opposite, as the detector
* drives them; the charge is read over each swing.

* SUPPLIES AND PUMP BIAS, as in the detector decks
Vdd VDD 0 {vdd}
Vvp VP 0 {vdd-vsg_load}
Vvi VI 0 {vdd-vsg_load}
Vdummy_p dummy_p 0 {vdd-vsg_load}
Vdummy_i dummy_i 0 {vdd-vsg_load}
Insp nsp 0 {i_load}
Insi nsi 0 {i_load}
Ipsp VDD psp {i_load}
Ipsi VDD psi {i_load}
Cwl1 nsp 0 {cwire_layout}
Cwl2 nsi 0 {cwire_layout}
Cwl3 psp 0 {cwire_layout}
Cwl4 psi 0 {cwire_layout}

* SWINGS: true nets rise at 100 ps and fall at 300 ps
.param t_rise=100p t_fall=300p t_edge=6p
Vup UP 0 pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd} {t_fall} {vdd} {t_fall+t_edge} 0)
Vupb UPB 0 pwl(0 {vdd} {t_rise} {vdd} {t_rise+t_edge} 0 {t_fall} 0 {t_fall+t_edge} {vdd})
Vdn DN 0 pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd} {t_fall} {vdd} {t_fall+t_edge} 0)
Vdnb DNB 0 pwl(0 {vdd} {t_rise} {vdd} {t_rise+t_edge} 0 {t_fall} 0 {t_fall+t_edge} {vdd})
Xload UP UPB DN DNB VP VI dummy_p dummy_i nsp psp nsi psi VDD 0 cp_steering

* ONE FIN OF THE DETECTOR'S DUMMY GATE (NDdn, NDdnb)
Vfin fin 0 pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd} {t_fall} {vdd} {t_fall+t_edge} 0)
Nfin 0 fin 0 0 nmos_slvt l=20n nfin=1

.options method=trap
.tran 0.2p 500p

* CHARGE OVER EACH SWING (C), 190 ps windows
.meas tran q_up_rise integ i(Vup) from={t_rise-10p} to={t_fall-10p}
.meas tran q_up_fall integ i(Vup) from={t_fall-10p} to=490p
.meas tran q_upb_fall integ i(Vupb) from={t_rise-10p} to={t_fall-10p}
.meas tran q_upb_rise integ i(Vupb) from={t_fall-10p} to=490p
.meas tran q_dn_rise integ i(Vdn) from={t_rise-10p} to={t_fall-10p}
.meas tran q_dn_fall integ i(Vdn) from={t_fall-10p} to=490p
.meas tran q_dnb_fall integ i(Vdnb) from={t_rise-10p} to={t_fall-10p}
.meas tran q_dnb_rise integ i(Vdnb) from={t_fall-10p} to=490p
.meas tran q_fin_rise integ i(Vfin) from={t_rise-10p} to={t_fall-10p}
.meas tran q_fin_fall integ i(Vfin) from={t_fall-10p} to=490p
.end
