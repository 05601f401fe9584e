.subckt lpf VI VP VCTRL VDD VSS

* FILTER
* capacitors return to VDD, since the ring's loads hold VDD - VCTRL
* fc 12 MHz, zero fc/9, pole 3.5 fc for the ring's 20 GHz/V in band 1 at tt (gusedge/loopfilter.py design)
C1 VI VDD {50p*cscale}
R1 VI VP {4.77k*rscale}
C2 VP VDD {0.81p*cscale}
* VCTRL is VP on its own port, through the route to the bias generator's gate
Rroute VP VCTRL {20*rscale}

* CLAMP LEVELS
* level = vdd * (resistance below) / 2.33M, 0.3 uA: VCTRL 0.08 V and VDD - VCTRL 0.285 V at tt.
* The high clamp sits under the lowest preset level and above 0.24 V, where the ring still runs
* at every corner and temperature (0.33 GHz at ss, -40 C).
Rclamp3 VDD clamph {950k*rscale}
Rclamp2 clamph clampl {1.115meg*rscale}
Rclamp1 clampl VSS {268k*rscale}

* LOW CLAMPS
* A comparator drives each clamp follower, since a bare follower (70 mV a decade) has only
* 1.7 decades between the clamp and the range edge. Off, the follower sits at VGS = -VI.
* VI and VP each have a clamp, so neither C1 nor VCTRL runs past its level.
Rlowi VDD tli {900k*rscale}
Npli1 oli VI tli VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ rvt: tail node VI + 0.3 V lets the output lift the follower's gate 0.2 V; four units a side: 21 mV at 3 sigma
Npli2 oli VI tli VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npli3 oli VI tli VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npli4 oli VI tli VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npri1 mli clampl tli VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npri2 mli clampl tli VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npri3 mli clampl tli VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npri4 mli clampl tli VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnmli mli mli VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnoli oli mli VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nncli VDD oli VI VSS nmos_lvt l=40n nfin=48 delvtrand={mm*agauss(0,vt_sigma,1)} $ lvt l=40n: 0.3 nA off at 125 C, where slvt l=20n leaked 2 nA; 48 fins hold a code-31 UP pump 12 mV past the level at tt
Rlowp VDD tlp {900k*rscale}
Nplp1 olp VP tlp VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplp2 olp VP tlp VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplp3 olp VP tlp VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplp4 olp VP tlp VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nprp1 mlp clampl tlp VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nprp2 mlp clampl tlp VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nprp3 mlp clampl tlp VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nprp4 mlp clampl tlp VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnmlp mlp mlp VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnolp olp mlp VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnclp VDD olp VP VSS nmos_lvt l=40n nfin=48 delvtrand={mm*agauss(0,vt_sigma,1)}

* HIGH CLAMPS
Rhighi thi VSS {150k*rscale} $ 0.5 uA: the clamp lets go within a few ns when DN stops
Nnhi1 ohi VI thi VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ four units a side: 21 mV at 3 sigma
Nnhi2 ohi VI thi VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnhi3 ohi VI thi VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnhi4 ohi VI thi VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnri1 mhi clamph thi VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnri2 mhi clamph thi VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnri3 mhi clamph thi VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnri4 mhi clamph thi VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npmhi mhi mhi VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npohi ohi mhi VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npchi VSS ohi VI VDD pmos_slvt l=20n nfin=24 delvtrand={mm*agauss(0,vt_sigma,1)} $ PMOS weaker: 1.5x the low clamp's fins
Rhighp thp VSS {150k*rscale}
Nnhp1 ohp VP thp VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnhp2 ohp VP thp VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnhp3 ohp VP thp VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnhp4 ohp VP thp VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnrp1 mhp clamph thp VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnrp2 mhp clamph thp VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnrp3 mhp clamph thp VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnrp4 mhp clamph thp VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npmhp mhp mhp VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npohp ohp mhp VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npchp VSS ohp VP VDD pmos_slvt l=20n nfin=24 delvtrand={mm*agauss(0,vt_sigma,1)}

* WIRE LOADS
Cw1 VCTRL VSS {cwire_layout}
Cw2 clamph VSS {cwire_layout}
Cw3 clampl VSS {cwire_layout}
Cw4 tli VSS {cwire_layout}
Cw5 oli VSS {cwire_layout}
Cw6 mli VSS {cwire_layout}
Cw7 tlp VSS {cwire_layout}
Cw8 olp VSS {cwire_layout}
Cw9 mlp VSS {cwire_layout}
Cw10 thi VSS {cwire_layout}
Cw11 ohi VSS {cwire_layout}
Cw12 mhi VSS {cwire_layout}
Cw13 thp VSS {cwire_layout}
Cw14 ohp VSS {cwire_layout}
Cw15 mhp VSS {cwire_layout}
.ends lpf
