.subckt swallow CK DIVM0 DIVM1 DIVS OUT MC VDD VSS
* CLOCK PHASES
Nclkb_p clkb CK VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ nfin=2: twelve clock gates a phase, one fin each
Nclkb_n clkb CK VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nclk_p clk clkb VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nclk_n clk clkb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

* LOAD VALUE M-1 (DIVM 11 LOADS AS 10)
Ndivm0b_p divm0b DIVM0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ static codes: minimum size
Ndivm0b_n divm0b DIVM0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload0b_pa load0b_stack DIVM1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload0b_pb load0b divm0b load0b_stack VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload0b_na load0b DIVM1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload0b_nb load0b divm0b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload0_p load0 load0b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload0_n load0 load0b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload1b_pa load1b_stack DIVM1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload1b_pb load1b DIVM0 load1b_stack VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload1b_na load1b DIVM1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload1b_nb load1b DIVM0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload1_p load1 load1b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload1_n load1 load1b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* NEXT STATE: LOAD AT ZERO, ELSE COUNT DOWN
Nterminal_pa terminal_stack count1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ N nfin=1, series P nfin=2: equal edges; counts right at 4.5 GHz here (ring 9 GHz, ff_cold)
Nterminal_pb terminal count0 terminal_stack VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nterminal_na terminal count1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nterminal_nb terminal count0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nzero0_pa zero0_stack count1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nzero0_pb zero0 load0 zero0_stack VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nzero0_na zero0 count1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nzero0_nb zero0 load0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext0_pa next0_stack count0 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext0_pb next0 zero0 next0_stack VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext0_na next0 count0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext0_nb next0 zero0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1b_pa1 next1b_top terminal VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ two in series both ways: nfin=2
Nnext1b_pa2 next1b_top load1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1b_pb1 next1b count1 next1b_top VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1b_pb2 next1b count0 next1b_top VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1b_na1 next1b terminal next1b_stacka VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1b_na2 next1b_stacka load1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1b_nb1 next1b count1 next1b_stackb VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1b_nb2 next1b_stackb count0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1_p next1 next1b VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnext1_n next1 next1b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* COUNT FLIP-FLOPS
Nflop0_pass1_n flop0_master clkb next0 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ static, minimum size: state must hold while the ring is slow or stopped
Nflop0_pass1_p flop0_master clk next0 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_inv1_p flop0_masterb flop0_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_inv1_n flop0_masterb flop0_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_keep1_pa flop0_keep1_top flop0_masterb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_keep1_pb flop0_master clkb flop0_keep1_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_keep1_nb flop0_master clk flop0_keep1_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_keep1_na flop0_keep1_stack flop0_masterb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_pass2_n flop0_slave clk flop0_masterb VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_pass2_p flop0_slave clkb flop0_masterb VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_inv2_p count0 flop0_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_inv2_n count0 flop0_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_keep2_pa flop0_keep2_top count0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_keep2_pb flop0_slave clk flop0_keep2_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_keep2_nb flop0_slave clkb flop0_keep2_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop0_keep2_na flop0_keep2_stack count0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_pass1_n flop1_master clkb next1 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_pass1_p flop1_master clk next1 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_inv1_p flop1_masterb flop1_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_inv1_n flop1_masterb flop1_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_keep1_pa flop1_keep1_top flop1_masterb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_keep1_pb flop1_master clkb flop1_keep1_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_keep1_nb flop1_master clk flop1_keep1_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_keep1_na flop1_keep1_stack flop1_masterb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_pass2_n flop1_slave clk flop1_masterb VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_pass2_p flop1_slave clkb flop1_masterb VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_inv2_p count1 flop1_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_inv2_n count1 flop1_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_keep2_pa flop1_keep2_top count1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_keep2_pb flop1_slave clk flop1_keep2_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_keep2_nb flop1_slave clkb flop1_keep2_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflop1_keep2_na flop1_keep2_stack count1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* FIRST-CYCLE FLIP-FLOP
Nflopfirst_pass1_n flopfirst_master clkb terminal VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_pass1_p flopfirst_master clk terminal VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_inv1_p flopfirst_masterb flopfirst_master VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_inv1_n flopfirst_masterb flopfirst_master VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_keep1_pa flopfirst_keep1_top flopfirst_masterb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_keep1_pb flopfirst_master clkb flopfirst_keep1_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_keep1_nb flopfirst_master clk flopfirst_keep1_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_keep1_na flopfirst_keep1_stack flopfirst_masterb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_pass2_n flopfirst_slave clk flopfirst_masterb VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_pass2_p flopfirst_slave clkb flopfirst_masterb VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_inv2_p first flopfirst_slave VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_inv2_n first flopfirst_slave VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_keep2_pa flopfirst_keep2_top first VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_keep2_pb flopfirst_slave clk flopfirst_keep2_top VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_keep2_nb flopfirst_slave clkb flopfirst_keep2_stack VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nflopfirst_keep2_na flopfirst_keep2_stack first VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* MODE CONTROL: DIVIDE BY 3 IN THE FIRST CYCLE WHEN DIVS=1
Nmcb_pa mcb first VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ MC has 1.5 ring cycles to settle
Nmcb_pb mcb DIVS VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmcb_na mcb first mcb_stack VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmcb_nb mcb_stack DIVS VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmc_p MC mcb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nmc_n MC mcb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* OUTPUT
Nfirstb_p firstb first VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nfirstb_n firstb first VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nout_p OUT firstb VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ nfin=2: toggle and a logic input
Nout_n OUT firstb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 clkb VSS {cwire_layout}
Cw2 clk VSS {cwire_layout}
Cw3 divm0b VSS {cwire_layout}
Cw4 load0b VSS {cwire_layout}
Cw5 load0 VSS {cwire_layout}
Cw6 load1b VSS {cwire_layout}
Cw7 load1 VSS {cwire_layout}
Cw8 terminal VSS {cwire_layout}
Cw9 zero0 VSS {cwire_layout}
Cw10 next0 VSS {cwire_layout}
Cw11 next1b VSS {cwire_layout}
Cw12 next1 VSS {cwire_layout}
Cw13 count0 VSS {cwire_layout}
Cw14 count1 VSS {cwire_layout}
Cw15 first VSS {cwire_layout}
Cw16 mcb VSS {cwire_layout}
Cw17 firstb VSS {cwire_layout}
Cw18 OUT VSS {cwire_layout}
Cw19 MC VSS {cwire_layout}
Cw20 load0b_stack VSS {cwire_layout}
Cw21 load1b_stack VSS {cwire_layout}
Cw22 terminal_stack VSS {cwire_layout}
Cw23 zero0_stack VSS {cwire_layout}
Cw24 next0_stack VSS {cwire_layout}
Cw25 next1b_top VSS {cwire_layout}
Cw26 next1b_stacka VSS {cwire_layout}
Cw27 next1b_stackb VSS {cwire_layout}
Cw28 flop0_keep1_top VSS {cwire_layout}
Cw29 flop0_keep1_stack VSS {cwire_layout}
Cw30 flop0_keep2_top VSS {cwire_layout}
Cw31 flop0_keep2_stack VSS {cwire_layout}
Cw32 flop0_master VSS {cwire_layout}
Cw33 flop0_masterb VSS {cwire_layout}
Cw34 flop0_slave VSS {cwire_layout}
Cw35 flop1_keep1_top VSS {cwire_layout}
Cw36 flop1_keep1_stack VSS {cwire_layout}
Cw37 flop1_keep2_top VSS {cwire_layout}
Cw38 flop1_keep2_stack VSS {cwire_layout}
Cw39 flop1_master VSS {cwire_layout}
Cw40 flop1_masterb VSS {cwire_layout}
Cw41 flop1_slave VSS {cwire_layout}
Cw42 flopfirst_keep1_top VSS {cwire_layout}
Cw43 flopfirst_keep1_stack VSS {cwire_layout}
Cw44 flopfirst_keep2_top VSS {cwire_layout}
Cw45 flopfirst_keep2_stack VSS {cwire_layout}
Cw46 flopfirst_master VSS {cwire_layout}
Cw47 flopfirst_masterb VSS {cwire_layout}
Cw48 flopfirst_slave VSS {cwire_layout}
Cw49 mcb_stack VSS {cwire_layout}
.ends swallow
