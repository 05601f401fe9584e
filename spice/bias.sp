.subckt bias VCTRL EN VBP VBN VDD VSS
* Parallel units are one instance with m=N, whose threshold draw has sigma vt_sigma/sqrt(N), the
* mean of the N units' own draws.

* ENABLE
Nenp enb EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ static logic, minimum
Nenn enb EN VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ static logic, minimum

* AMPLIFIER
* It compares VCTRL with VBP itself, so the buffer that drives the ring's load gates is inside its
* loop and only the amplifier's own offset stands between them. The offset moves the ring as VCTRL
* does, about 0.85% a millivolt at ff_cold and 2 GHz, so the pair takes 512 units and the mirror
* 1024, 0.76 mV sigma together.
Nhead amptail enb VDD VDD pmos_lvt l=20n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ enable switch
Rtail amptail pairsrc {20k*rscale} $ 8-16 uA: a PMOS tail at VCTRL spanned 5:1 over the range and the loop's bandwidth with it
Nap ampout VCTRL pairsrc VDD pmos_rvt l=40n nfin=1 m=512 delvtrand={mm*agauss(0,vt_sigma/sqrt(512),1)} $ rvt: weak inversion at hot still leaves 0.1 V over its drain at ss_hot
Nam mirror VBP pairsrc VDD pmos_rvt l=40n nfin=1 m=512 delvtrand={mm*agauss(0,vt_sigma/sqrt(512),1)} $ as Nap
Nmd mirror mirror VSS VSS nmos_rvt l=40n nfin=1 m=1024 delvtrand={mm*agauss(0,vt_sigma/sqrt(1024),1)} $ weak inversion like the pair, so its offset counts in full; 1024 units keep its pole above 1 GHz
Nmo ampout mirror VSS VSS nmos_rvt l=40n nfin=1 m=1024 delvtrand={mm*agauss(0,vt_sigma/sqrt(1024),1)} $ as Nmd
Cc ampout ccz {500f*cscale} $ dominant pole
Rz ccz VSS {450*rscale} $ zero near 0.7 GHz, below the VBN and mirror poles

* VBN DRIVER
* The amplifier's output sets a current, mirrored into a diode of the ring's tail units, so VBN is
* a low-impedance node and the output sits one NMOS gate above VSS, where the pair has headroom at
* every corner. Zero current is a stable state of this loop, which the start-up leaves.
Nsink pd ampout VSS VSS nmos_slvt l=40n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ weak inversion, so the output moves 60 mV over the range and stays inside the pair's headroom
Npd pd pd VDD VDD pmos_lvt l=40n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ inside the loop, so these draws are divided by the amplifier's gain
Npm VBN pd VDD VDD pmos_lvt l=40n nfin=32 delvtrand={mm*agauss(0,vt_sigma,1)} $ twice Npd; its VSD is VDD - VBN, 0.18 V at ss_hot and VDD - VCTRL 0.50 V
Noff ampout enb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ disabled, holds Nsink off
Npdoff pd EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ disabled, holds the mirror off against Nsink's leakage
Ndiode VBN VBN VSS VSS nmos_lvt l=40n nfin=1 m=2 delvtrand={mm*agauss(0,vt_sigma/sqrt(2),1)} $ 1/32 of a stage's tail: its pole lies near 1.5 GHz

* VBP BUFFER
* Four stages' conducting side with both loads diode-connected: with VBP held at VCTRL its tail
* current is what the stages' loads carry at the low end of the swing. The ring's current follows
* this copy's draws, so it is as large as the ring: one stage's worth moved the ring 5.2% at 3 sigma
* and two stages' 5.1% (ff_cold -40 C, 2 GHz).
Nbi VBP VDD buftail VSS nmos_slvt l=40n nfin=1 m=192 delvtrand={mm*agauss(0,vt_sigma/sqrt(192),1)} $ four times vcocell Nip
Nbt buftail VBN VSS VSS nmos_lvt l=40n nfin=1 m=256 delvtrand={mm*agauss(0,vt_sigma/sqrt(256),1)} $ four times vcocell Nt
Nbd VBP VBP VDD VDD pmos_slvt l=40n nfin=1 m=64 delvtrand={mm*agauss(0,vt_sigma/sqrt(64),1)} $ four times vcocell Ndp
Nbb VBP VBP VDD VDD pmos_slvt l=40n nfin=1 m=64 delvtrand={mm*agauss(0,vt_sigma/sqrt(64),1)} $ four times vcocell Nbp

* START-UP
* With VBN below about 0.25 V the skewed inverter lifts start, Nsinject pulls VBN up and Nsout
* lifts the amplifier's output; in operation VBN is 0.32 V or more and start sits near VSS.
Nsupply startsupply enb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ no current when disabled
Nspull start VBN startsupply VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ weak: 0.1-1.1 uA in operation (tables/gmid_pmos_rvt_l40n.csv)
Nssense start VBN VSS VSS nmos_slvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ holds start under 10 mV in operation; equal to Nspull near VBN 0.25 V
Nsoff start enb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ holds start low when disabled
Nsinject VDD start VBN VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ 30 uA kick from zero current
Nsout VDD start ampout VSS nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ Cc would otherwise slew from the pair's current alone

* HOLD
* The pair's tail alone slews Cc at under 20 mV/ns, and while VBP is above VCTRL Nam is cut off
* and the mirror's 2048 gates sag, so the loop overshoots once VBP arrives. Until VBP comes
* within about nVt ln 8 of VCTRL, hold feeds the output through Nspush and keeps the mirror near
* its level through Nkeep.
Rhold amptail holdsrc {75k*rscale} $ 2 to 4.5 uA over the range and temperature (tt)
Nhc hold VCTRL holdsrc VDD pmos_slvt l=40n nfin=1 m=4 delvtrand={mm*agauss(0,vt_sigma/sqrt(4),1)} $ 0.25 uA a fin, gm/ID near 24 (tables/gmid_pmos_slvt_l40n.csv): weak inversion
Nhp holdd VBP holdsrc VDD pmos_slvt l=40n nfin=1 m=4 delvtrand={mm*agauss(0,vt_sigma/sqrt(4),1)} $ as Nhc
Nhd holdd holdd VSS VSS nmos_lvt l=40n nfin=1 m=2 delvtrand={mm*agauss(0,vt_sigma/sqrt(2),1)}
Nhm hold holdd VSS VSS nmos_lvt l=40n nfin=1 m=16 delvtrand={mm*agauss(0,vt_sigma/sqrt(16),1)} $ eight times Nhd: 53 to 93 mV of threshold over temperature, against about 30 mV of offset at 3 sigma
Nhoff hold enb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ disabled, holds hold low
Nhip holdb hold VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhin holdb hold VSS VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ rvt: its leakage is the disabled current's share
Nspush ampout holdb VDD VDD pmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ 44 uA fully on at tt (tables/gmid_pmos_lvt_l40n.csv), three to seven times the tail
Nkeep keep holdb amptail VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ switch
Rkeep keep mirror {80k*rscale} $ 5.5 to 7 uA (tt), near the half tail of 3 to 9 uA that Nmd carries in balance

* POWER-DOWN
Npdown VBN enb VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ tails off
Npup VBP EN VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ loads off

* WIRE LOAD
Cw1 enb VSS {cwire_layout}
Cw2 amptail VSS {cwire_layout}
Cw3 mirror VSS {cwire_layout}
Cw4 pairsrc VSS {cwire_layout}
Cw5 ampout VSS {cwire_layout}
Cw6 buftail VSS {cwire_layout}
Cw7 startsupply VSS {cwire_layout}
Cw8 start VSS {cwire_layout}
Cw9 VBP VSS {cwire_layout}
Cw10 VBN VSS {cwire_layout}
Cw11 pd VSS {cwire_layout}
Cw12 ccz VSS {cwire_layout}
Cw13 holdsrc VSS {cwire_layout}
Cw14 hold VSS {cwire_layout}
Cw15 holdb VSS {cwire_layout}
Cw16 holdd VSS {cwire_layout}
Cw17 keep VSS {cwire_layout}
.ends bias
