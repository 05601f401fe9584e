.subckt vcocell INP INM OUTP OUTM VBP VBN B0 B1 B2 VDD VSS
* Every device is drawn as one-fin units (m=N), whose threshold draw has sigma vt_sigma/sqrt(N),
* the mean of the N units' own draws; single draws on the wide devices moved the ring 7% at 3 sigma.

* PAIR AND TAIL
Nip OUTM INP tail VSS nmos_slvt l=40n nfin=1 m=48 delvtrand={mm*agauss(0,vt_sigma/sqrt(48),1)} $ 3.3 uA/fin at balance at 4 GHz, gm/ID 16 (tables/gmid_nmos_slvt_l40n.csv); 3x the load fins keeps the stage gain above 1.4 at VDD-VCTRL 0.5 V
Nim OUTP INM tail VSS nmos_slvt l=40n nfin=1 m=48 delvtrand={mm*agauss(0,vt_sigma/sqrt(48),1)} $ as Nip
Nt tail VBN VSS VSS nmos_lvt l=40n nfin=1 m=64 delvtrand={mm*agauss(0,vt_sigma/sqrt(64),1)} $ 320 uA at 4 GHz, 5 uA/fin, gm/ID 13 (tables/gmid_nmos_lvt_l40n.csv); l=40n for flicker

* SYMMETRIC LOADS
Ndp OUTP OUTP VDD VDD pmos_slvt l=40n nfin=1 m=16 delvtrand={mm*agauss(0,vt_sigma/sqrt(16),1)} $ 10 uA/fin at VSG 0.43 V, 4 GHz (tables/gmid_pmos_slvt_l40n.csv); slvt keeps the overdrive at 0.7 V
Nbp OUTP VBP VDD VDD pmos_slvt l=40n nfin=1 m=16 delvtrand={mm*agauss(0,vt_sigma/sqrt(16),1)} $ as Ndp
Ndm OUTM OUTM VDD VDD pmos_slvt l=40n nfin=1 m=16 delvtrand={mm*agauss(0,vt_sigma/sqrt(16),1)} $ as Ndp
Nbm OUTM VBP VDD VDD pmos_slvt l=40n nfin=1 m=16 delvtrand={mm*agauss(0,vt_sigma/sqrt(16),1)} $ as Ndp

* BASE LOAD
* Band 0 (6.7 GHz at tt) is set by this capacitor, since the devices alone run near 30 GHz.
Cfp OUTP VDD {18.7f*cscale}
Cfm OUTM VDD {18.7f*cscale}

* BAND BANK
* Caps a, b, c switch on B0, B1, B2; d and e on B2&B0 and B2&B1, so the upper four bands take
* wider steps and the eight periods rise by 1.16 to 1.24 per code.
* Switches: 5.4 kOhm per fin (nmos_lvt l=20n, full gate), about 2 fins per fF, R*C near 3 ps.
* An off bank's node would float on the switch's leakage and drift for tens of ns after a start,
* moving the band by about 0.2%; 20 kOhm to VSS pins it within 1 ns, at Q near 10 against the
* off switch's junction.
Cpa OUTP bank_pa {5.75f*cscale}
Nspa bank_pa B0 VSS VSS nmos_lvt l=20n nfin=1 m=12 delvtrand={mm*agauss(0,vt_sigma/sqrt(12),1)} $ 2 fins/fF
Rpa bank_pa VSS {20k*rscale}
Cpb OUTP bank_pb {11.75f*cscale}
Nspb bank_pb B1 VSS VSS nmos_lvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,vt_sigma/sqrt(24),1)} $ 2 fins/fF
Rpb bank_pb VSS {20k*rscale}
Cpc OUTP bank_pc {30.9f*cscale}
Nspc bank_pc B2 VSS VSS nmos_lvt l=20n nfin=1 m=62 delvtrand={mm*agauss(0,vt_sigma/sqrt(62),1)} $ 2 fins/fF
Rpc bank_pc VSS {20k*rscale}
Cpd OUTP bank_pd {8.0f*cscale}
Nspd bank_pd B0 stack_pd VSS nmos_lvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,vt_sigma/sqrt(24),1)} $ 3 fins/fF each, two in series
Nsqd stack_pd B2 VSS VSS nmos_lvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,vt_sigma/sqrt(24),1)} $ as Nspd
Rpd bank_pd VSS {20k*rscale}
Rqd stack_pd VSS {20k*rscale}
Cpe OUTP bank_pe {16.3f*cscale}
Nspe bank_pe B1 stack_pe VSS nmos_lvt l=20n nfin=1 m=48 delvtrand={mm*agauss(0,vt_sigma/sqrt(48),1)} $ 3 fins/fF each, two in series
Nsqe stack_pe B2 VSS VSS nmos_lvt l=20n nfin=1 m=48 delvtrand={mm*agauss(0,vt_sigma/sqrt(48),1)} $ as Nspe
Rpe bank_pe VSS {20k*rscale}
Rqe stack_pe VSS {20k*rscale}
Cma OUTM bank_ma {5.75f*cscale}
Nsma bank_ma B0 VSS VSS nmos_lvt l=20n nfin=1 m=12 delvtrand={mm*agauss(0,vt_sigma/sqrt(12),1)} $ as Nspa
Rma bank_ma VSS {20k*rscale}
Cmb OUTM bank_mb {11.75f*cscale}
Nsmb bank_mb B1 VSS VSS nmos_lvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,vt_sigma/sqrt(24),1)} $ as Nspb
Rmb bank_mb VSS {20k*rscale}
Cmc OUTM bank_mc {30.9f*cscale}
Nsmc bank_mc B2 VSS VSS nmos_lvt l=20n nfin=1 m=62 delvtrand={mm*agauss(0,vt_sigma/sqrt(62),1)} $ as Nspc
Rmc bank_mc VSS {20k*rscale}
Cmd OUTM bank_md {8.0f*cscale}
Nsmd bank_md B0 stack_md VSS nmos_lvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,vt_sigma/sqrt(24),1)} $ as Nspd
Nsnd stack_md B2 VSS VSS nmos_lvt l=20n nfin=1 m=24 delvtrand={mm*agauss(0,vt_sigma/sqrt(24),1)} $ as Nspd
Rmd bank_md VSS {20k*rscale}
Rnd stack_md VSS {20k*rscale}
Cme OUTM bank_me {16.3f*cscale}
Nsme bank_me B1 stack_me VSS nmos_lvt l=20n nfin=1 m=48 delvtrand={mm*agauss(0,vt_sigma/sqrt(48),1)} $ as Nspe
Nsne stack_me B2 VSS VSS nmos_lvt l=20n nfin=1 m=48 delvtrand={mm*agauss(0,vt_sigma/sqrt(48),1)} $ as Nspe
Rme bank_me VSS {20k*rscale}
Rne stack_me VSS {20k*rscale}

* WIRE LOAD
Cw1 OUTP VSS {cwire_layout}
Cw2 OUTM VSS {cwire_layout}
Cw3 tail VSS {cwire_layout}
Cw4 bank_pa VSS {cwire_layout}
Cw5 bank_pb VSS {cwire_layout}
Cw6 bank_pc VSS {cwire_layout}
Cw7 bank_pd VSS {cwire_layout}
Cw8 stack_pd VSS {cwire_layout}
Cw9 bank_pe VSS {cwire_layout}
Cw10 stack_pe VSS {cwire_layout}
Cw11 bank_ma VSS {cwire_layout}
Cw12 bank_mb VSS {cwire_layout}
Cw13 bank_mc VSS {cwire_layout}
Cw14 bank_md VSS {cwire_layout}
Cw15 stack_md VSS {cwire_layout}
Cw16 bank_me VSS {cwire_layout}
Cw17 stack_me VSS {cwire_layout}
.ends vcocell
