.subckt toggle IN EN OUT VDD VSS
* ENABLE AND CLOCK PHASES
Nenb_p enb EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ minimum size: 500 MHz at most
Nenb_n enb EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nclkb_p clkb IN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nclkb_n clkb IN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nclk_p clk clkb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nclk_n clk clkb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* TOGGLE FLIP-FLOP, HELD AT 0 WHILE EN=0
Nnext_pa next_stack half VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext_pb next enb next_stack VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext_na next half VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext_nb next enb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_pass1_n flop_master clkb next VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ static: holds for a whole 4 ns fallback cycle
Nflop_pass1_p flop_master clk next VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_inv1_p flop_masterb flop_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_inv1_n flop_masterb flop_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_keep1_pa flop_keep1_top flop_masterb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_keep1_pb flop_master clkb flop_keep1_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_keep1_nb flop_master clk flop_keep1_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_keep1_na flop_keep1_stack flop_masterb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_pass2_n flop_slave clk flop_masterb VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_pass2_p flop_slave clkb flop_masterb VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_inv2_p half flop_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_inv2_n half flop_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_keep2_pa flop_keep2_top half VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_keep2_pb flop_slave clk flop_keep2_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_keep2_nb flop_slave clkb flop_keep2_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop_keep2_na flop_keep2_stack half VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* OUTPUT SELECT
Npickhalf_pa pickhalf half VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npickhalf_pb pickhalf EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npickhalf_na pickhalf half pickhalf_stack VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npickhalf_nb pickhalf_stack EN VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npickin_pa pickin IN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ EN=0: IN through two NANDs, same polarity
Npickin_pb pickin enb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npickin_na pickin IN pickin_stack VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npickin_nb pickin_stack enb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nselect_pa OUT pickhalf VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ nfin=2 P, 4 N in series: the detector-path inverter and comparator
Nselect_pb OUT pickin VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nselect_na OUT pickhalf select_stack VSS nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nselect_nb select_stack pickin VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 enb VSS {cwire_layout}
Cw2 clkb VSS {cwire_layout}
Cw3 clk VSS {cwire_layout}
Cw4 next VSS {cwire_layout}
Cw5 half VSS {cwire_layout}
Cw6 pickhalf VSS {cwire_layout}
Cw7 pickin VSS {cwire_layout}
Cw8 OUT VSS {cwire_layout}
Cw9 next_stack VSS {cwire_layout}
Cw10 flop_keep1_top VSS {cwire_layout}
Cw11 flop_keep1_stack VSS {cwire_layout}
Cw12 flop_keep2_top VSS {cwire_layout}
Cw13 flop_keep2_stack VSS {cwire_layout}
Cw14 flop_master VSS {cwire_layout}
Cw15 flop_masterb VSS {cwire_layout}
Cw16 flop_slave VSS {cwire_layout}
Cw17 pickhalf_stack VSS {cwire_layout}
Cw18 pickin_stack VSS {cwire_layout}
Cw19 select_stack VSS {cwire_layout}
.ends toggle
