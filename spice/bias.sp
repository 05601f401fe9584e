.subckt bias VCTRL EN VBP VBN IREF VDD VSS
* ENABLE
Nenp enb EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ static logic, minimum
Nenn enb EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ static logic, minimum

* AMPLIFIER
* The pair's current comes from VCTRL itself, not from VBN, so it has no zero-current state.
Nhead amptail enb VDD VDD pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ enable switch: 18-47 mV drop, common to both inputs
Nap VBN VCTRL amptail VDD pmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ 5-13 uA over the usable range, gm/ID 10-13 (tables/gmid_pmos_lvt_l40n.csv)
Nam mirror replica amptail VDD pmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ as Nap
Nmd mirror mirror VSS VSS nmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ l=40n: amplifier gain 22 at VDD-VCTRL 0.37 V, 4 at 0.50 V where Nap nears triode
Nmo VBN mirror VSS VSS nmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ as Nmd

* REPLICA HALF STAGE
* One eighth of a stage's conducting side; its load gate sits at VCTRL and the amplifier
* moves VBN until its output also sits at VCTRL.
Nri replica VDD reptail VSS nmos_slvt l=40n nfin=6 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/8 of vcocell Nip
Nrt reptail VBN VSS VSS nmos_lvt l=40n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/8 of vcocell Nt
Nrd replica replica VDD VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/8 of vcocell Ndp
Nrb replica VCTRL VDD VDD pmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/8 of vcocell Nbp

* VBP BUFFER
* A second replica, one quarter of a stage, with both loads diode-connected: its output settles
* where the first replica's does, at VCTRL, and drives the 128 load gates of the ring.
Nbi VBP VDD buftail VSS nmos_slvt l=40n nfin=12 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/4 of vcocell Nip
Nbt buftail VBN VSS VSS nmos_lvt l=40n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/4 of vcocell Nt
Nbd VBP VBP VDD VDD pmos_slvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/4 of vcocell Ndp; 1.6 kOhm into 10 fF of gates
Nbb VBP VBP VDD VDD pmos_slvt l=40n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/4 of vcocell Nbp

* START-UP
* With VBN below about 0.25 V the skewed inverter lifts start and Nsinject pulls VBN up;
* in operation VBN is 0.32 V or more and start sits near VSS.
Nsupply startsupply enb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ no current when disabled
Nspull start VBN startsupply VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ weak: 0.1-1.1 uA in operation (tables/gmid_pmos_rvt_l40n.csv)
Nssense start VBN VSS VSS nmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ holds start under 10 mV in operation; equal to Nspull near VBN 0.25 V
Nsoff start enb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ holds start low when disabled
Nsinject VDD start VBN VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ 30 uA kick from zero current

* POWER-DOWN
Npdown VBN enb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ tails off
Npup VBP EN VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ loads off

* PUMP REFERENCE
Niref IREF VBN VSS VSS nmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1/32 of a stage's tail: 6-19 uA over the usable range, 10.5 uA at 4 GHz (tt)

* WIRE LOAD
Cw1 enb VSS {cwire_layout}
Cw2 amptail VSS {cwire_layout}
Cw3 mirror VSS {cwire_layout}
Cw4 replica VSS {cwire_layout}
Cw5 reptail VSS {cwire_layout}
Cw6 buftail VSS {cwire_layout}
Cw7 startsupply VSS {cwire_layout}
Cw8 start VSS {cwire_layout}
Cw9 VBP VSS {cwire_layout}
Cw10 VBN VSS {cwire_layout}
Cw11 IREF VSS {cwire_layout}
.ends bias
