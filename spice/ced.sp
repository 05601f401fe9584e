.subckt ced INP INM OUT VDD VSS
* TAIL
Npt tail VSS VDD VDD pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ gate at VSS, limits itself: 15 uA at balance, 23 uA with INM low, 0 with INP low (tt)
* PMOS PAIR
Npa amp INP tail VDD pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ about 1.6 uA/fin at balance, gm/ID 19 at VSG 0.28 V, tables/gmid_pmos_lvt_l20n.csv
Npb dio INM tail VDD pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ lvt, not slvt: the delay then spreads 1.36x over corners rather than 1.51x
* MIRROR LOAD
Nna amp dio VSS VSS nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ gm/ID 13.5 at VGS 0.28 V, tables/gmid_nmos_slvt_l20n.csv
Nnb dio dio VSS VSS nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
* OUTPUT
Npo OUT amp VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ drives one pgen input, 8.6 ps at FO4, tables/delay_tt.csv
Nno OUT amp VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw1 tail VSS {cwire}
Cw2 amp VSS {cwire}
Cw3 dio VSS {cwire}
Cw4 OUT VSS {cwire}
.ends ced
