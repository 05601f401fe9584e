.subckt ced INP INM OUT VDD VSS
* Parallel units are one instance with m=N, whose threshold draw has sigma vt_sigma/sqrt(N), the
* mean of the N units' own draws. The skew comes from the devices that carry the slewing current
* (the INM device and both mirror devices), so those are units and the tail is eight times the first.

* TAIL
Npt tail VSS VDD VDD pmos_slvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,vt_sigma/sqrt(8),1)} $ gate at VSS, limits itself: eight units of 15 uA at balance (tt)

* PMOS PAIR
Npa amp INP tail VDD pmos_lvt l=20n nfin=1 m=4 delvtrand={mm*agauss(0,vt_sigma/sqrt(4),1)} $ four units a side keep the first pair's input load: 5 mV sigma
Npb dio INM tail VDD pmos_lvt l=20n nfin=1 m=4 delvtrand={mm*agauss(0,vt_sigma/sqrt(4),1)} $ lvt, not slvt: the delay then spreads 1.36x over corners rather than 1.51x

* MIRROR LOAD
Nna amp dio VSS VSS nmos_slvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,vt_sigma/sqrt(8),1)} $ eight units at gm/ID 13.5 each (VGS 0.28 V, tables/gmid_nmos_slvt_l20n.csv): 3.5 mV sigma
Nnb dio dio VSS VSS nmos_slvt l=20n nfin=1 m=8 delvtrand={mm*agauss(0,vt_sigma/sqrt(8),1)} $ a single fin here moved the skew 0.9 ps for 10 mV at tt

* OUTPUT
Npo OUT amp VDD VDD pmos_lvt l=20n nfin=1 m=2 delvtrand={mm*agauss(0,vt_sigma/sqrt(2),1)} $ drives one pgen input, 8.6 ps at FO4, tables/delay_tt.csv
Nno OUT amp VSS VSS nmos_lvt l=20n nfin=1 m=2 delvtrand={mm*agauss(0,vt_sigma/sqrt(2),1)}

Cw1 tail VSS {cwire_layout}
Cw2 amp VSS {cwire_layout}
Cw3 dio VSS {cwire_layout}
Cw4 OUT VSS {cwire_layout}
.ends ced
