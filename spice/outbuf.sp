.subckt outbuf IN EN CLKOUT VDD VSS
* CLOCK PHASES
Nclkb_p clkb IN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ minimum size: four latch gates a phase
Nclkb_n clkb IN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nclk_p clk clkb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nclk_n clk clkb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* ENABLE LATCHES
* The first latch, open while IN is high, keeps an asynchronous EN from reaching the second
* one near its closing edge, so enable never changes while IN is high.
Nmaster_pass_n master clk EN VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ open while IN is high
Nmaster_pass_p master clkb EN VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmaster_inv_p masterb master VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmaster_inv_n masterb master VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmaster_keep_pa master_keep_top masterb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmaster_keep_pb master clk master_keep_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmaster_keep_nb master clkb master_keep_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmaster_keep_na master_keep_stack masterb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_pass_n slave clkb masterb VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ open while IN is low
Ngate_pass_p slave clk masterb VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_inv_p enable slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_inv_n enable slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_keep_pa gate_keep_top enable VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_keep_pb slave clkb gate_keep_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_keep_nb slave clk gate_keep_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_keep_na gate_keep_stack enable VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* CLOCK GATE
Ngate_pa gated IN VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ P nfin=2, stacked N nfin=3: equal edges for duty
Ngate_pb gated enable VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_na gated IN gate_stack VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngate_nb gate_stack enable VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}

* DRIVER
Ndrive1_p drive1 gated VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ taper 2.5 a stage to 24 fins
Ndrive1_n drive1 gated VSS VSS nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Ndrive2_p drive2 drive1 VDD VDD pmos_lvt l=20n nfin=10 delvtrand={mm*agauss(0,vt_sigma,1)}
Ndrive2_n drive2 drive1 VSS VSS nmos_lvt l=20n nfin=10 delvtrand={mm*agauss(0,vt_sigma,1)}
Ndrive3_p CLKOUT drive2 VDD VDD pmos_lvt l=20n nfin=24 delvtrand={mm*agauss(0,vt_sigma,1)} $ nfin=24: 2.4 fF input, FO4 into the 10 fF clock root
Ndrive3_n CLKOUT drive2 VSS VSS nmos_lvt l=20n nfin=24 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 clkb VSS {cwire_layout}
Cw2 clk VSS {cwire_layout}
Cw3 master VSS {cwire_layout}
Cw4 masterb VSS {cwire_layout}
Cw5 slave VSS {cwire_layout}
Cw6 enable VSS {cwire_layout}
Cw7 gated VSS {cwire_layout}
Cw8 drive1 VSS {cwire_layout}
Cw9 drive2 VSS {cwire_layout}
Cw10 CLKOUT VSS {cwire_layout}
Cw11 master_keep_top VSS {cwire_layout}
Cw12 master_keep_stack VSS {cwire_layout}
Cw13 gate_keep_top VSS {cwire_layout}
Cw14 gate_keep_stack VSS {cwire_layout}
Cw15 gate_stack VSS {cwire_layout}
.ends outbuf
