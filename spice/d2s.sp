.subckt d2s INP INM OUT VDD VSS
* INPUT PAIR
* Inputs sit 0.4-0.6 V with the tail node at 0.12-0.27 V, so slvt keeps the pair on at every swing.
Nnp am INP tn VSS nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ nfin=2: 6 uA/fin, gm/ID 12 at VGS 0.3 V, 0.13 fF on the ring, tables/gmid_nmos_slvt_l20n.csv
Nnm ap INM tn VSS nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Ntp tn ap VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ gates on the loads: 22-24 uA for an input common mode of 0.4-0.6 V
Ntm tn am VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

* SYMMETRIC LOADS
Ndp ap ap VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ outputs rest at 0.355 V, mid-range for the next pair, tables/gmid_pmos_lvt_l20n.csv
Ndm am am VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Ncp ap am VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ half the diode: gain up about 2, no hysteresis
Ncm am ap VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* SELF-BIASED COMPLEMENTARY PAIR
Nbp x ap bn VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ equal N and P pairs: rail-to-rail at a, duty 49.8% at 4 GHz tt
Nbm a am bn VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nbt bn x VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ tails twice the pair, biased from x
Nqp x ap bp VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqm a am bp VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nqt bp x VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}

* OUTPUT INVERTERS
Nn1 b a VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ FO2 into the driver, 8.6 ps FO4 at nfin=2, tables/delay_tt.csv
Np1 b a VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nn2 OUT b VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ nfin=4: presc23 clock (16 fins) or outbuf input
Np2 OUT b VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 ap VSS {cwire_layout}
Cw2 am VSS {cwire_layout}
Cw3 tn VSS {cwire_layout}
Cw4 x VSS {cwire_layout}
Cw5 a VSS {cwire_layout}
Cw6 bn VSS {cwire_layout}
Cw7 bp VSS {cwire_layout}
Cw8 b VSS {cwire_layout}
Cw9 OUT VSS {cwire_layout}
.ends d2s
