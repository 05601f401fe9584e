.subckt presc23 CK MC OUT VDD VSS
* MODE GATE
* n1 = NAND(q2, MC). The first flip-flop takes NAND(x1, n1), so MC=0 toggles x1 (divide by 2)
* and MC=1 adds the state q2 (divide by 3). MC is read only while q2 is high.
Nga n1 q2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ off the fast loop: minimum P, stacked N doubled
Ngb n1 MC VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngc n1 q2 g1 VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngd g1 MC VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

* FIRST FLIP-FLOP (TSPC, NAND INPUT, INVERTED OUTPUT x1)
* lvt nfin=2 throughout: the divide-by-2 loop is three stages of about 8.6 ps FO4 (tables/delay_tt.csv),
* so it works past 20 GHz at ss_hot; slvt would only add leakage to the dynamic nodes.
Npa1 p1 x1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ input stage, transparent while CK is low
Npb1 p1 n1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npc1 a1 CK p1 VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nna1 a1 x1 s1 VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnb1 s1 n1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npd1 b1 CK VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ precharged while CK is low
Nnc1 b1 a1 r1 VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnd1 r1 CK VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npe1 x1 b1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ output stage, holds while CK is low
Nne1 x1 b1 t1 VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnf1 t1 CK VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

* SECOND FLIP-FLOP (TSPC, INPUT x1, OUTPUT q2 = NOT x1 DELAYED)
Npa2 p2 x1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ two P in series against one N fin: balanced input stage
Npc2 a2 CK p2 VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nna2 a2 x1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npd2 b2 CK VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnc2 b2 a2 r2 VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnd2 r2 CK VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npe2 q2 b2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nne2 q2 b2 t2 VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnf2 t2 CK VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

* OUTPUT
* OUT rises entering the first state; MC is read one and a half CK cycles later.
Npo OUT x1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ nfin=2: swallow's clock input, 2 fins
Nno OUT x1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 n1 VSS {cwire_layout}
Cw2 g1 VSS {cwire_layout}
Cw3 p1 VSS {cwire_layout}
Cw4 a1 VSS {cwire_layout}
Cw5 s1 VSS {cwire_layout}
Cw6 b1 VSS {cwire_layout}
Cw7 r1 VSS {cwire_layout}
Cw8 x1 VSS {cwire_layout}
Cw9 t1 VSS {cwire_layout}
Cw10 p2 VSS {cwire_layout}
Cw11 a2 VSS {cwire_layout}
Cw12 b2 VSS {cwire_layout}
Cw13 r2 VSS {cwire_layout}
Cw14 q2 VSS {cwire_layout}
Cw15 t2 VSS {cwire_layout}
Cw16 OUT VSS {cwire_layout}
.ends presc23
