.subckt pgen IN EN OUT VDD VSS
* NAND OF IN, ARM AND EN
Npi pres IN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ precharge while IN is low
Npa pres arm VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ ends the pulse: the third fin centres the width in 40-80 ps (43 ps ff_cold, 73 ps ss_hot)
Npe pres EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ EN low holds OUT low
Nni pres IN s1 VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ IN on top, so its edge finds the inner nodes discharged
Nna s1 arm s2 VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ three-high stack at 3 fins a device
Nne s2 EN VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}

* KEEPER
Npk pres fb1 VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ weak: 40n, one fin

* FEEDBACK DELAY
Nf1p fb1 pres VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ three stages set the width, since five gave 102 ps at ss_hot with layout wires; slvt spreads least over corners, tables/delay_*.csv
Nf1n fb1 pres VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nf2p fb2 fb1 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nf2n fb2 fb1 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nf3p fb3 fb2 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nf3n fb3 fb2 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* ARM: CLEARED BY THE PULSE, SET AGAIN ONLY WHILE IN IS LOW
* The feedback of Robust Reference Clock Generator Design for DDR Synchronous Devices (section 2.2)
* fires again while IN stays high (2 ns here), so arm holds the NAND off until IN returns low.
Nnr arm fb3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ overpowers the 40n rvt keeper
Npr arm IN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nkbp armb arm VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ arm keeper, weak both ways
Nkbn armb arm VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nkp arm armb VDD VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nkn arm armb VSS VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* OUTPUT
Npo OUT pres VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ drives one pmerge input
Nno OUT pres VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 pres VSS {cwire_layout}
Cw2 s1 VSS {cwire_layout}
Cw3 s2 VSS {cwire_layout}
Cw4 fb1 VSS {cwire_layout}
Cw5 fb2 VSS {cwire_layout}
Cw6 fb3 VSS {cwire_layout}
Cw7 arm VSS {cwire_layout}
Cw8 armb VSS {cwire_layout}
Cw9 OUT VSS {cwire_layout}
.ends pgen
