.subckt cp UP UPB DN DNB MODE_DE ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4
+ PRESET PSEL0 PSEL1 PSEL2 VI VP VDD VSS

* CONTROL INVERTERS
Nnpresetb presetb PRESET VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppresetb presetb PRESET VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnmodeb modeb MODE_DE VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npmodeb modeb MODE_DE VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi0b icpi0b ICPI0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi0b icpi0b ICPI0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi1b icpi1b ICPI1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi1b icpi1b ICPI1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi2b icpi2b ICPI2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi2b icpi2b ICPI2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi3b icpi3b ICPI3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi3b icpi3b ICPI3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi4b icpi4b ICPI4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi4b icpi4b ICPI4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp0b icpp0b ICPP0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp0b icpp0b ICPP0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp1b icpp1b ICPP1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp1b icpp1b ICPP1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp2b icpp2b ICPP2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp2b icpp2b ICPP2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp3b icpp3b ICPP3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp3b icpp3b ICPP3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp4b icpp4b ICPP4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp4b icpp4b ICPP4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpsel0b psel0b PSEL0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppsel0b psel0b PSEL0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpsel1b psel1b PSEL1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppsel1b psel1b PSEL1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpsel2b psel2b PSEL2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppsel2b psel2b PSEL2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* REFERENCE VOLTAGE
* Four slvt l=200n diodes near their zero-temperature point: fed with a V/R current they give
* 0.32 V within 1% at tt, ss_hot and ff_cold, and nothing here depends on VDD.
Nnvref1 vref vref VSS VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1.6 uA, gm/ID 14; the four at 5 mV, 1.6% of Vref (1 sigma)
Nnvref2 vref vref VSS VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnvref3 vref vref VSS VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnvref4 vref vref VSS VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rvcopy1 VDD vcopys1 {93.75k*rscale}
Npvcopy1 vref pbias_p vcopys1 VDD pmos_lvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ four pump units in one: 1.6 uA
Rvcopy2 VDD vcopys2 {93.75k*rscale}
Npvcopy2 vref pbias_p vcopys2 VDD pmos_lvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Rvcopy3 VDD vcopys3 {93.75k*rscale}
Npvcopy3 vref pbias_p vcopys3 VDD pmos_lvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Rvcopy4 VDD vcopys4 {93.75k*rscale}
Npvcopy4 vref pbias_p vcopys4 VDD pmos_lvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Rstart VDD vref {10meg*rscale} $ start-up: 35 nA lifts vref off zero

* START-UP
* Alone, the 35 nA leaves vref near 0.13 V with the amplifier's tail starved, and the loop then
* takes microseconds to start. Until vref passes the sensor's threshold, su stays high and pulls
* pbias_p down; what the pull-down leaks afterwards lies inside the reference loop.
Rsu VDD su {1meg*rscale}
Nnsense su vref VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnstart pbias_p su VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PROPORTIONAL REFERENCE
* The amplifier holds xp at vref, so sixteen units carry Vref/Rref, 0.40 uA each: Ip*R holds
* with the filter's R because Rref is the same resistor type. With the diodes, the amplifier,
* these sixteen and the code's own units, Ip and Ii at code 16 are within 2.9% (1 sigma).
* amplifier: loads near a pump unit, so pbias_p rests where the mirror does
Napt apt vref VSS VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ tail 1.6 uA, a copy of one diode
Napp1 apm xp apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ eight units a side: 5 mV, 1.6% (1 sigma); 0.1 uA a unit, gm/ID 30 (tables/gmid_nmos_slvt_l40n.csv)
Napp2 apm xp apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napp3 apm xp apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napp4 apm xp apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napp5 apm xp apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napp6 apm xp apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napp7 apm xp apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napp8 apm xp apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napn1 pbias_p vref apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napn2 pbias_p vref apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napn3 pbias_p vref apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napn4 pbias_p vref apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napn5 pbias_p vref apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napn6 pbias_p vref apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napn7 pbias_p vref apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Napn8 pbias_p vref apt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rapl1 VDD apls1 {300k*rscale}
Napl1 apm apm apls1 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ two units a side add 1.8 mV to the offset (1 sigma)
Rapl2 VDD apls2 {300k*rscale}
Napl2 apm apm apls2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rapo1 VDD apos1 {300k*rscale}
Napo1 pbias_p apm apos1 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rapo2 VDD apos2 {300k*rscale}
Napo2 pbias_p apm apos2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Cap pbias_p VDD {200f*cscale} $ dominant pole of the reference loop
Rppass VDD ppasss {23.44k*rscale} $ the sixteen units' source resistors in one
Nppass1 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ as a pump unit; the sixteen at 1.3%, 1 sigma
Nppass2 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass3 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass4 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass5 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass6 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass7 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass8 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass9 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass10 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass11 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass12 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass13 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass14 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass15 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppass16 xp pbias_p ppasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rrefp1 xp xs {19.92k*rscale}
Rrefp2 xs VSS {29.88k*rscale} $ xs at 0.6 Vref feeds the preset reference

* QUARTER REFERENCE
* Units and Rref four times larger give 0.10 uA a unit with the same 0.15 V of degeneration,
* which the integral pump takes in fallback.
* amplifier: 285k puts its loads at pbias_q
Naqt aqt vref VSS VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ tail 1.6 uA, a copy of one diode
Naqp1 aqm xq aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ eight units a side: 5 mV, 1.6% (1 sigma); 0.1 uA a unit, gm/ID 30 (tables/gmid_nmos_slvt_l40n.csv)
Naqp2 aqm xq aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqp3 aqm xq aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqp4 aqm xq aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqp5 aqm xq aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqp6 aqm xq aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqp7 aqm xq aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqp8 aqm xq aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqn1 pbias_q vref aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqn2 pbias_q vref aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqn3 pbias_q vref aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqn4 pbias_q vref aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqn5 pbias_q vref aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqn6 pbias_q vref aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqn7 pbias_q vref aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Naqn8 pbias_q vref aqt VSS nmos_slvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Raql1 VDD aqls1 {285k*rscale}
Naql1 aqm aqm aqls1 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ two units a side add 1.8 mV to the offset (1 sigma)
Raql2 VDD aqls2 {285k*rscale}
Naql2 aqm aqm aqls2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Raqo1 VDD aqos1 {285k*rscale}
Naqo1 pbias_q aqm aqos1 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Raqo2 VDD aqos2 {285k*rscale}
Naqo2 pbias_q aqm aqos2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Caq pbias_q VDD {200f*cscale} $ dominant pole of the reference loop
Rqpassw VDD qpassw {70.3125k*rscale} $ the sixteen units' source resistors in one, split as the integral units'
Nqpassw qpassw VDD VDD VDD pmos_lvt l=20n nfin=32 delvtrand={mm*agauss(0,vt_sigma,1)} $ always off: leaks as the units' mode switches do in fallback, so the reference loop takes it in
Rqpass qpassw qpasss {23.4375k*rscale}
Nqpass1 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ as a pump unit; the sixteen at 1.3%, 1 sigma
Nqpass2 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass3 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass4 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass5 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass6 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass7 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass8 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass9 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass10 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass11 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass12 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass13 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass14 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass15 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqpass16 xq pbias_q qpasss VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rrefq xq VSS {199.2k*rscale}

* GATE BUSES
* PRESET parks every pump source's gate at its rail; the references keep running
Nnpgp pgate_p presetb pbias_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppgp pgate_p PRESET pbias_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npkillp pgate_p presetb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpselde pisel MODE_DE pbias_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppselde pisel modeb pbias_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpselfb pisel modeb pbias_q VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppselfb pisel MODE_DE pbias_q VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpgi pgate_i presetb pisel VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppgi pgate_i PRESET pisel VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npkilli pgate_i presetb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnngp ngate_p presetb nservo_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npngp ngate_p PRESET nservo_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnkillp ngate_p PRESET VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnngi ngate_i presetb nservo_i VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npngi ngate_i PRESET nservo_i VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnkilli ngate_i PRESET VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PROPORTIONAL PUMP: DN SOURCES
* 2^k units a bit on a shared 375k/2^k: 0.15 V of degeneration puts a bit's mean unit at
* 5.3% (1 sigma, gm/ID 25 from tables/gmid_pmos_lvt_l40n.csv), code 16 at 1.3%
Nppg0 ppg0 icpp0b pgate_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo0 ppg0 ICPP0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpu0 VDD pu0 {375k*rscale}
Nppu1 psp ppg0 pu0 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ 0.40 uA, VSG 0.26 V
Nppg1 ppg1 icpp1b pgate_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo1 ppg1 ICPP1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpu1 VDD pu1 {187.5k*rscale}
Nppu2 psp ppg1 pu1 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu3 psp ppg1 pu1 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppg2 ppg2 icpp2b pgate_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo2 ppg2 ICPP2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpu2 VDD pu2 {93.75k*rscale}
Nppu4 psp ppg2 pu2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu5 psp ppg2 pu2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu6 psp ppg2 pu2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu7 psp ppg2 pu2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppg3 ppg3 icpp3b pgate_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo3 ppg3 ICPP3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpu3 VDD pu3 {46.875k*rscale}
Nppu8 psp ppg3 pu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu9 psp ppg3 pu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu10 psp ppg3 pu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu11 psp ppg3 pu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu12 psp ppg3 pu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu13 psp ppg3 pu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu14 psp ppg3 pu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu15 psp ppg3 pu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppg4 ppg4 icpp4b pgate_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo4 ppg4 ICPP4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpu4 VDD pu4 {23.4375k*rscale}
Nppu16 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu17 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu18 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu19 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu20 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu21 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu22 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu23 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu24 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu25 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu26 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu27 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu28 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu29 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu30 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppu31 psp ppg4 pu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpfloor VDD pfloor {6meg*rscale}
Nppfloor psp pgate_p pfloor VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ floor 0.02-0.06 uA, under a tenth of the smallest integral current in use

* PROPORTIONAL PUMP: UP SINKS
* binary NMOS, l=80n at 0.4 uA a fin; their gate comes from the servo, so no unit matching is needed
Nnps0 nsp npg0 VSS VSS nmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg0 npg0 ICPP0 ngate_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo0 npg0 icpp0b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnps1 nsp npg1 VSS VSS nmos_lvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg1 npg1 ICPP1 ngate_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo1 npg1 icpp1b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnps2 nsp npg2 VSS VSS nmos_lvt l=80n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg2 npg2 ICPP2 ngate_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo2 npg2 icpp2b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnps3 nsp npg3 VSS VSS nmos_lvt l=80n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg3 npg3 ICPP3 ngate_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo3 npg3 icpp3b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnps4 nsp npg4 VSS VSS nmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg4 npg4 ICPP4 ngate_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo4 npg4 icpp4b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpfloor nsp ngate_p npfloor VSS nmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ a sink fin on 2.4M carries the DN floor (40 nA at tt), since the servo balances units, not floors
Rnpfloor npfloor VSS {2.4meg*rscale}

* PROPORTIONAL PUMP: STEERING
* equal switches on UP, UPB, DN and DNB; 8 fins hold the drop under 10 mV at code 31
Nnpup VP UP nsp VSS nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpdum dummy_p UPB nsp VSS nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppdn VP DNB psp VDD pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppdum dummy_p DN psp VDD pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}

* PROPORTIONAL PUMP: BALANCE SERVO
* A replica of one unit, a source on pbias_p into one sink fin, runs all the time; the servo
* trims the sinks' gate until the replica's node sits at VI, so UP = DN at the operating VCTRL.
* The detector's pulses never reach the replica, so a phase error is not taken for an imbalance.
* The gate is a diode fed 1.6 uA from the pump's own reference, so the servo only trims it.
Rprep VDD preps {375k*rscale}
Npprep rep_p pbias_p preps VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ one DN unit, 0.40 uA
Nnprep rep_p nservo_p VSS VSS nmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ one sink fin, on the diode's gate as the sinks are
Cprep rep_p VSS {20f*cscale} $ the servo's dominant pole: crossover near 25 MHz, ten times under the gate's pole
Rpfeed VDD pfeeds {93.75k*rscale}
Nppfeed nservo_p pbias_p pfeeds VDD pmos_lvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ four units: 1.6 uA
Nnpdiode nservo_p nservo_p VSS VSS nmos_lvt l=80n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ the sinks' density, 0.4 uA a fin
Nppst pst pbias_p VDD VDD pmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ tail about 1 uA
Nppsa psm rep_p pst VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ slvt: VI can sit at 0.17 V
Nppsb nservo_p VI pst VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpsm psm psm VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpso nservo_p psm VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Cpdummy dummy_p VSS {250f*cscale} $ 1.3 mV for a lone 50 ps pulse at code 16; the idle currents, balanced by the servo, hold it near VI
Nnphold dummy_p PRESET VI VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npphold dummy_p presetb VI VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PROPORTIONAL PUMP: DUMMY FOLLOWER
* A unity-gain follower holds the dummy node at VI, so the steering switches' common nodes
* carry no step into VI when a pulse starts; the capacitor takes the pulses, the follower the
* difference of the idle floors.
Npfbt pfbt pbias_p VDD VDD pmos_lvt l=200n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ tail about 3 uA: the idle UP/DN difference over the pair's gm is the dummy's offset, 1 ps of balance a mV
Npfba pfbm VI pfbt VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ slvt: VI can sit at 0.17 V
Npfbb dummy_p dummy_p pfbt VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfbm pfbm pfbm VSS VSS nmos_slvt l=200n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)} $ slvt, 8 fins: the diode sits under VI 0.165 V at 125 C, so the output stays saturated
Npfbo dummy_p pfbm VSS VSS nmos_slvt l=200n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}

* INTEGRAL PUMP: DN SOURCES
* 2^k units a bit on 375k/2^k under 1.125M/2^k; a switch shorts the upper resistor in
* double-edge mode, and in fallback a unit carries 0.10 uA from pbias_q with the same 0.15 V,
* 5.5% a unit (1 sigma)
Npig0 pig0 icpi0b pgate_i VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio0 pig0 ICPI0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Riw0 VDD iw0 {1125k*rscale}
Npiw0 iw0 modeb VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ shorts the upper resistor in double-edge mode, 0.2% of the lower; lvt, since slvt leaked 50 nA a unit at 125 C
Riu0 iw0 iu0 {375k*rscale}
Npiu1 psi pig0 iu0 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ 0.40 uA, VSG 0.26 V
Npig1 pig1 icpi1b pgate_i VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio1 pig1 ICPI1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Riw1 VDD iw1 {562.5k*rscale}
Npiw1 iw1 modeb VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Riu1 iw1 iu1 {187.5k*rscale}
Npiu2 psi pig1 iu1 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu3 psi pig1 iu1 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npig2 pig2 icpi2b pgate_i VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio2 pig2 ICPI2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Riw2 VDD iw2 {281.25k*rscale}
Npiw2 iw2 modeb VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Riu2 iw2 iu2 {93.75k*rscale}
Npiu4 psi pig2 iu2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu5 psi pig2 iu2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu6 psi pig2 iu2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu7 psi pig2 iu2 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npig3 pig3 icpi3b pgate_i VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio3 pig3 ICPI3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Riw3 VDD iw3 {140.625k*rscale}
Npiw3 iw3 modeb VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Riu3 iw3 iu3 {46.875k*rscale}
Npiu8 psi pig3 iu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu9 psi pig3 iu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu10 psi pig3 iu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu11 psi pig3 iu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu12 psi pig3 iu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu13 psi pig3 iu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu14 psi pig3 iu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu15 psi pig3 iu3 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npig4 pig4 icpi4b pgate_i VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio4 pig4 ICPI4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Riw4 VDD iw4 {70.3125k*rscale}
Npiw4 iw4 modeb VDD VDD pmos_lvt l=20n nfin=32 delvtrand={mm*agauss(0,vt_sigma,1)}
Riu4 iw4 iu4 {23.4375k*rscale}
Npiu16 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu17 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu18 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu19 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu20 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu21 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu22 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu23 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu24 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu25 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu26 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu27 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu28 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu29 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu30 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npiu31 psi pig4 iu4 VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rifloor VDD ifloor {12meg*rscale}
Npifloor psi pgate_i ifloor VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ floor 0.02-0.06 uA, under a tenth of the smallest integral current in use

* INTEGRAL PUMP: UP SINKS
* binary NMOS, l=80n at 0.4 uA a fin; their gate comes from the servo, so no unit matching is needed
Nnis0 nsi nig0 VSS VSS nmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig0 nig0 ICPI0 ngate_i VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio0 nig0 icpi0b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnis1 nsi nig1 VSS VSS nmos_lvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig1 nig1 ICPI1 ngate_i VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio1 nig1 icpi1b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnis2 nsi nig2 VSS VSS nmos_lvt l=80n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig2 nig2 ICPI2 ngate_i VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio2 nig2 icpi2b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnis3 nsi nig3 VSS VSS nmos_lvt l=80n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig3 nig3 ICPI3 ngate_i VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio3 nig3 icpi3b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnis4 nsi nig4 VSS VSS nmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig4 nig4 ICPI4 ngate_i VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio4 nig4 icpi4b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnifloor nsi ngate_i nifloor VSS nmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ as the proportional pump's
Rnifloor nifloor VSS {4.5meg*rscale}

* INTEGRAL PUMP: STEERING
* equal switches on UP, UPB, DN and DNB; 8 fins hold the drop under 10 mV at code 31
Nniup VI UP nsi VSS nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnidum dummy_i UPB nsi VSS nmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Npidn VI DNB psi VDD pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Npidum dummy_i DN psi VDD pmos_slvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}

* INTEGRAL PUMP: BALANCE SERVO
* As the proportional pump's: a replica of unit 0, its mode switch included, into one sink fin.
* The gate is a diode fed 1.6 uA from the pump's own reference, so the servo only trims it.
Rirepw VDD irepw {1125k*rscale}
Npirepw irepw modeb VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ as unit 0's mode switch
Rirepu irepw ireps {375k*rscale}
Npirep rep_i pisel ireps VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ one DN unit, 0.40 uA or 0.10 uA in fallback
Nnirep rep_i nservo_i VSS VSS nmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ one sink fin
Cirep rep_i VSS {20f*cscale} $ the servo's dominant pole
Rifeedw VDD ifeedw {281.25k*rscale}
Npifeedw ifeedw modeb VDD VDD pmos_lvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)} $ a quarter in fallback, as the units
Rifeed ifeedw ifeeds {93.75k*rscale}
Npifeed nservo_i pisel ifeeds VDD pmos_lvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ four units: 1.6 uA
Nnidiode nservo_i nservo_i VSS VSS nmos_lvt l=80n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ the sinks' density, 0.4 uA a fin
Npist ist pbias_p VDD VDD pmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ tail about 1 uA
Npisa ism rep_i ist VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ slvt: VI can sit at 0.17 V
Npisb nservo_i VI ist VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnism ism ism VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nniso nservo_i ism VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Cidummy dummy_i VSS {250f*cscale} $ 1.3 mV for a lone 50 ps pulse at code 16; the idle currents, balanced by the servo, hold it near VI
Nnihold dummy_i PRESET VI VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npihold dummy_i presetb VI VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* INTEGRAL PUMP: DUMMY FOLLOWER
* A unity-gain follower holds the dummy node at VI, so the steering switches' common nodes
* carry no step into VI when a pulse starts; the capacitor takes the pulses, the follower the
* difference of the idle floors.
Nifbt ifbt pbias_p VDD VDD pmos_lvt l=200n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ tail about 3 uA, as the proportional pump's
Nifba ifbm VI ifbt VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ slvt: VI can sit at 0.17 V
Nifbb dummy_i dummy_i ifbt VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nifbm ifbm ifbm VSS VSS nmos_slvt l=200n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nifbo dummy_i ifbm VSS VSS nmos_slvt l=200n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}

* PRESET REFERENCE
* VDD-referred: sixteen slvt l=200n diodes near their zero-temperature point give VDD - vdac
* = 0.38 V within 1.2% over the corners when fed a V/R current (0.6 Vref/Ry); a resistor to VSS
* would move them 3% over the supply.
Npdac1 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1.65 uA, gm/ID 10; sixteen at 2.5 mV (1 sigma)
Npdac2 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac3 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac4 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac5 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac6 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac7 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac8 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac9 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac10 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac11 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac12 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac13 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac14 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac15 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npdac16 vdac vdac VDD VDD pmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rdiv1 VDD vcomp {338.6k*rscale} $ vcomp at VDD - 0.847 (VDD - vdac), 0.32 V below VDD
Rdiv2 vcomp vdac {61.4k*rscale}
Nnfeed vdac feedg ys VSS nmos_slvt l=40n nfin=256 delvtrand={mm*agauss(0,vt_sigma,1)} $ in the loop, weak inversion with 0.1 V across it at ss_hot
Ry ys VSS {6.95k*rscale} $ 0.6 Vref / 27 uA
Npft ft pbias_p VDD VDD pmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfa1 fm xs ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ rvt lifts the pair's drains above the feed gate; 8 units a side: 2.6 mV on vdac (1 sigma)
Npfa2 fm xs ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfa3 fm xs ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfa4 fm xs ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfa5 fm xs ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfa6 fm xs ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfa7 fm xs ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfa8 fm xs ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfb1 feedg ys ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfb2 feedg ys ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfb3 feedg ys ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfb4 feedg ys ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfb5 feedg ys ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfb6 feedg ys ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfb7 feedg ys ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfb8 feedg ys ft VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnfm fm fm VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnfo feedg fm VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Cfeed feedg VSS {100f*cscale}

* PRESET LEVELS
* The amplifier sets the ladder tap that PSEL picks equal to vcomp, so VDD - out is
* 0.32 V * (whole ladder) / (ladder above the tap): 0.345 to 0.545 V, PSEL 0 first. The taps
* are trimmed 0.2% to the levels measured at tt. A level's error is its gain (1.08 to 1.71) times
* 4.7 mV (1 sigma) from vcomp and the amplifier: 15 mV at PSEL 0 and 24 mV at PSEL 7 (3 sigma).
Rdac7 VDD dac7 {117.37k*rscale}
Rdac6 dac7 dac6 {6.62k*rscale}
Rdac5 dac6 dac5 {7.13k*rscale}
Rdac4 dac5 dac4 {8.30k*rscale}
Rdac3 dac4 dac3 {9.07k*rscale}
Rdac2 dac3 dac2 {10.72k*rscale}
Rdac1 dac2 dac1 {11.93k*rscale}
Rdac0 dac1 dac0 {14.40k*rscale}
Rdacb dac0 out {14.46k*rscale}

* TAP SELECT
Nnsa0 sela0 psel0b dac0 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa0 sela0 PSEL0 dac0 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa1 sela0 PSEL0 dac1 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa1 sela0 psel0b dac1 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa2 sela1 psel0b dac2 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa2 sela1 PSEL0 dac2 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa3 sela1 PSEL0 dac3 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa3 sela1 psel0b dac3 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa4 sela2 psel0b dac4 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa4 sela2 PSEL0 dac4 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa5 sela2 PSEL0 dac5 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa5 sela2 psel0b dac5 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa6 sela3 psel0b dac6 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa6 sela3 PSEL0 dac6 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa7 sela3 PSEL0 dac7 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa7 sela3 psel0b dac7 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsb0 selb0 psel1b sela0 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsb0 selb0 PSEL1 sela0 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsb1 selb0 PSEL1 sela1 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsb1 selb0 psel1b sela1 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsb2 selb1 psel1b sela2 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsb2 selb1 PSEL1 sela2 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsb3 selb1 PSEL1 sela3 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsb3 selb1 psel1b sela3 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsc0 tap psel2b selb0 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsc0 tap PSEL2 selb0 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsc1 tap PSEL2 selb1 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsc1 tap psel2b selb1 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PRESET AMPLIFIER: FIRST STAGE
* A PMOS pair works with its inputs at VDD - 0.32 V; sixteen units a side and a degenerated
* mirror hold the offset to 11 mV at 3 sigma.
Nnptg ptgate PRESET pbias_p VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npptg ptgate presetb pbias_p VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npptoff ptgate PRESET VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ tails off outside preset
Nppt pt ptgate VDD VDD pmos_lvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ 20 uA: 13 V/us on the Miller capacitor
Nppa1 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ 0.6 uA, gm/ID 30 (tables/gmid_pmos_slvt_l40n.csv)
Nppa2 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa3 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa4 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa5 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa6 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa7 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa8 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa9 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa10 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa11 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa12 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa13 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa14 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa15 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppa16 pm tap pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb1 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb2 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb3 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb4 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb5 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb6 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb7 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb8 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb9 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb10 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb11 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb12 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb13 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb14 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb15 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppb16 s1 vcomp pt VDD pmos_slvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpml1 pml1 VSS {20k*rscale}
Nnpml1 pm pm pml1 VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ slvt and 0.05 V on its resistor keep the pair out of triode at ss_hot
Rpml2 pml2 VSS {20k*rscale}
Nnpml2 pm pm pml2 VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpml3 pml3 VSS {20k*rscale}
Nnpml3 pm pm pml3 VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpml4 pml4 VSS {20k*rscale}
Nnpml4 pm pm pml4 VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpmo1 pmo1 VSS {20k*rscale}
Nnpmo1 s1 pm pmo1 VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpmo2 pmo2 VSS {20k*rscale}
Nnpmo2 s1 pm pmo2 VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpmo3 pmo3 VSS {20k*rscale}
Nnpmo3 s1 pm pmo3 VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Rpmo4 pmo4 VSS {20k*rscale}
Nnpmo4 s1 pm pmo4 VSS nmos_slvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nns1off s1 presetb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ output stage off outside preset

* PRESET AMPLIFIER: OUTPUT STAGE
* A common-source NMOS reaches VCTRL 0.12 V at ss_hot; its own mismatch sits inside the loop.
Nnout out s1 VSS VSS nmos_lvt l=40n nfin=128 delvtrand={mm*agauss(0,vt_sigma,1)} $ 400 uA, gm 8 mS; lvt sets s1 near the mirror diode, so the first stage balances
Npload out ptgate VDD VDD pmos_lvt l=40n nfin=80 delvtrand={mm*agauss(0,vt_sigma,1)} $ 400 uA, 6.7 V/us into C1
Cmiller out s1 {1.5p*cscale} $ crossover under the output pole with C1 at ss_hot
* PRESET OUTPUT SWITCHES
* Outside preset out is parked at two thirds of VDD, above VI and 0.2 V below VDD, so both
* halves of each switch are reverse-biased: 0.3 nA of leakage at ss_hot where an slvt pair leaks 2 uA.
Rpark out park {400k*rscale}
Nnpark park presetb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnoutvi VI PRESET out VSS nmos_lvt l=20n nfin=64 delvtrand={mm*agauss(0,vt_sigma,1)} $ outside the loop: 300 ohm and C1 make 18 ns at ss_hot
Npoutvi VI presetb out VDD pmos_lvt l=20n nfin=64 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnoutvp VP PRESET out VSS nmos_lvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Npoutvp VP presetb out VDD pmos_lvt l=20n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}

* WIRE LOADS
Cw1 presetb VSS {cwire_layout}
Cw2 modeb VSS {cwire_layout}
Cw3 icpi0b VSS {cwire_layout}
Cw4 icpi1b VSS {cwire_layout}
Cw5 icpi2b VSS {cwire_layout}
Cw6 icpi3b VSS {cwire_layout}
Cw7 icpi4b VSS {cwire_layout}
Cw8 icpp0b VSS {cwire_layout}
Cw9 icpp1b VSS {cwire_layout}
Cw10 icpp2b VSS {cwire_layout}
Cw11 icpp3b VSS {cwire_layout}
Cw12 icpp4b VSS {cwire_layout}
Cw13 psel0b VSS {cwire_layout}
Cw14 psel1b VSS {cwire_layout}
Cw15 psel2b VSS {cwire_layout}
Cw16 vref VSS {cwire_layout}
Cw17 vcopys1 VSS {cwire_layout}
Cw18 pbias_p VSS {cwire_layout}
Cw19 vcopys2 VSS {cwire_layout}
Cw20 vcopys3 VSS {cwire_layout}
Cw21 vcopys4 VSS {cwire_layout}
Cw22 apt VSS {cwire_layout}
Cw23 apm VSS {cwire_layout}
Cw24 xp VSS {cwire_layout}
Cw25 apls1 VSS {cwire_layout}
Cw26 apls2 VSS {cwire_layout}
Cw27 apos1 VSS {cwire_layout}
Cw28 apos2 VSS {cwire_layout}
Cw29 ppasss VSS {cwire_layout}
Cw30 xs VSS {cwire_layout}
Cw31 aqt VSS {cwire_layout}
Cw32 aqm VSS {cwire_layout}
Cw33 xq VSS {cwire_layout}
Cw34 pbias_q VSS {cwire_layout}
Cw35 aqls1 VSS {cwire_layout}
Cw36 aqls2 VSS {cwire_layout}
Cw37 aqos1 VSS {cwire_layout}
Cw38 aqos2 VSS {cwire_layout}
Cw39 qpasss VSS {cwire_layout}
Cw40 pgate_p VSS {cwire_layout}
Cw41 pisel VSS {cwire_layout}
Cw42 pgate_i VSS {cwire_layout}
Cw43 ngate_p VSS {cwire_layout}
Cw44 nservo_p VSS {cwire_layout}
Cw45 ngate_i VSS {cwire_layout}
Cw46 nservo_i VSS {cwire_layout}
Cw47 ppg0 VSS {cwire_layout}
Cw48 pu0 VSS {cwire_layout}
Cw49 psp VSS {cwire_layout}
Cw50 ppg1 VSS {cwire_layout}
Cw51 pu1 VSS {cwire_layout}
Cw52 ppg2 VSS {cwire_layout}
Cw53 pu2 VSS {cwire_layout}
Cw54 ppg3 VSS {cwire_layout}
Cw55 pu3 VSS {cwire_layout}
Cw56 ppg4 VSS {cwire_layout}
Cw57 pu4 VSS {cwire_layout}
Cw58 pfloor VSS {cwire_layout}
Cw59 nsp VSS {cwire_layout}
Cw60 npg0 VSS {cwire_layout}
Cw61 npg1 VSS {cwire_layout}
Cw62 npg2 VSS {cwire_layout}
Cw63 npg3 VSS {cwire_layout}
Cw64 npg4 VSS {cwire_layout}
Cw65 dummy_p VSS {cwire_layout}
Cw66 pfeeds VSS {cwire_layout}
Cw67 pst VSS {cwire_layout}
Cw68 psm VSS {cwire_layout}
Cw69 pig0 VSS {cwire_layout}
Cw70 iw0 VSS {cwire_layout}
Cw71 iu0 VSS {cwire_layout}
Cw72 psi VSS {cwire_layout}
Cw73 pig1 VSS {cwire_layout}
Cw74 iw1 VSS {cwire_layout}
Cw75 iu1 VSS {cwire_layout}
Cw76 pig2 VSS {cwire_layout}
Cw77 iw2 VSS {cwire_layout}
Cw78 iu2 VSS {cwire_layout}
Cw79 pig3 VSS {cwire_layout}
Cw80 iw3 VSS {cwire_layout}
Cw81 iu3 VSS {cwire_layout}
Cw82 pig4 VSS {cwire_layout}
Cw83 iw4 VSS {cwire_layout}
Cw84 iu4 VSS {cwire_layout}
Cw85 ifloor VSS {cwire_layout}
Cw86 nsi VSS {cwire_layout}
Cw87 nig0 VSS {cwire_layout}
Cw88 nig1 VSS {cwire_layout}
Cw89 nig2 VSS {cwire_layout}
Cw90 nig3 VSS {cwire_layout}
Cw91 nig4 VSS {cwire_layout}
Cw92 dummy_i VSS {cwire_layout}
Cw93 ifeedw VSS {cwire_layout}
Cw94 ifeeds VSS {cwire_layout}
Cw95 ist VSS {cwire_layout}
Cw96 ism VSS {cwire_layout}
Cw97 vdac VSS {cwire_layout}
Cw98 vcomp VSS {cwire_layout}
Cw99 feedg VSS {cwire_layout}
Cw100 ys VSS {cwire_layout}
Cw101 ft VSS {cwire_layout}
Cw102 fm VSS {cwire_layout}
Cw103 dac7 VSS {cwire_layout}
Cw104 dac6 VSS {cwire_layout}
Cw105 dac5 VSS {cwire_layout}
Cw106 dac4 VSS {cwire_layout}
Cw107 dac3 VSS {cwire_layout}
Cw108 dac2 VSS {cwire_layout}
Cw109 dac1 VSS {cwire_layout}
Cw110 dac0 VSS {cwire_layout}
Cw111 out VSS {cwire_layout}
Cw112 sela0 VSS {cwire_layout}
Cw113 sela1 VSS {cwire_layout}
Cw114 sela2 VSS {cwire_layout}
Cw115 sela3 VSS {cwire_layout}
Cw116 selb0 VSS {cwire_layout}
Cw117 selb1 VSS {cwire_layout}
Cw118 tap VSS {cwire_layout}
Cw119 ptgate VSS {cwire_layout}
Cw120 pt VSS {cwire_layout}
Cw121 pm VSS {cwire_layout}
Cw122 s1 VSS {cwire_layout}
Cw123 pml1 VSS {cwire_layout}
Cw124 pml2 VSS {cwire_layout}
Cw125 pml3 VSS {cwire_layout}
Cw126 pml4 VSS {cwire_layout}
Cw127 pmo1 VSS {cwire_layout}
Cw128 pmo2 VSS {cwire_layout}
Cw129 pmo3 VSS {cwire_layout}
Cw130 pmo4 VSS {cwire_layout}
Cw131 park VSS {cwire_layout}
Cw132 preps VSS {cwire_layout}
Cw133 rep_p VSS {cwire_layout}
Cw134 irepw VSS {cwire_layout}
Cw135 ireps VSS {cwire_layout}
Cw136 rep_i VSS {cwire_layout}
Cw137 pfbt VSS {cwire_layout}
Cw138 pfbm VSS {cwire_layout}
Cw139 ifbt VSS {cwire_layout}
Cw140 ifbm VSS {cwire_layout}
Cw141 qpassw VSS {cwire_layout}
Cw142 npfloor VSS {cwire_layout}
Cw143 nifloor VSS {cwire_layout}
Cw144 su VSS {cwire_layout}
.ends cp
