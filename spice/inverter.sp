.subckt inverter A Y VDD VSS
Nmp Y A VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ drives one ced input or the toggle enable
Nmn Y A VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw Y VSS {cwire_layout}
.ends inverter
