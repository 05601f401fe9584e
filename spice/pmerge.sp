.subckt pmerge A B OUT VDD VSS
* NOR, PULL-UP SPLIT IN TWO WITH THE ORDER SWAPPED SO A AND B SEE THE SAME STACK
Npa1 na A VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ trailing edge only
Npb1 nor B na VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npb2 nb B VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npa2 nor A nb VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nna nor A VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ leading edge, 3.9 ps at FO1, tables/delay_tt.csv
Nnb nor B VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

* OUTPUT
Npo OUT nor VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ drives one pfd input
Nno OUT nor VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 na VSS {cwire_layout}
Cw2 nb VSS {cwire_layout}
Cw3 nor VSS {cwire_layout}
Cw4 OUT VSS {cwire_layout}
.ends pmerge
