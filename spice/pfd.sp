.subckt pfd REF DIV UP UPB DN DNB PHOK VDD VSS
* UP FLIP-FLOP, SET BY THE REF EDGE
Nxu1 xsu RST VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ precharges x once the clock pulse and the reset have gone
Nxu2 xu REF xsu VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nxu3 xu RST VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ reset
Nyu1 yu xu VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ clears y while x is low
Nyu2 yu REF ysu VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ clock edge pulls y low while x is high: two-high stack at 3 fins
Nyu3 ysu xu VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
NYbup qu yu VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ qu drives the reset gate, the window chain and both drivers
NYbun qu yu VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
NKyup yu qu VDD VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ y keeper: y holds a set output up to 4 ns in fallback
NKyun yu qu VSS VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NKxup xbu xu VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ x keeper, pull-up only: x floats high for the clock pulse
NKxun xbu xu VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NKxfup xu xbu VDD VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* UP AND UPB DRIVERS
NAup au qu VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NAun au qu VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ntun qu VDD bu VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ always-on pass gate matches the inverter on the other branch
Ntup qu VSS bu VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXu1p bu au VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ weak cross-coupling aligns the two crossings
NXu1n bu au VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXu2p au bu VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXu2n au bu VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NOup UP au VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ four pump switch gates of 2 fins, 8.3 ps at FO4, tables/delay_tt.csv
NOun UP au VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
NObup UPB bu VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
NObun UPB bu VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}

* DN FLIP-FLOP, SET BY THE DIV EDGE
Nxd1 xsd RST VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nxd2 xd DIV xsd VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nxd3 xd RST VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nyd1 yd xd VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nyd2 yd DIV ysd VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
Nyd3 ysd xd VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
NYbdp qd yd VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
NYbdn qd yd VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
NKydp yd qd VDD VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NKydn yd qd VSS VSS nmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NKxdp xbd xd VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NKxdn xbd xd VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NKxfdp xd xbd VDD VDD pmos_rvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* DN AND DNB DRIVERS
NAdp ad qd VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NAdn ad qd VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ntdn qd VDD bd VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ntdp qd VSS bd VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXd1p bd ad VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXd1n bd ad VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXd2p ad bd VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXd2n ad bd VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NOdp DN ad VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
NOdn DN ad VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
NObdp DNB bd VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}
NObdn DNB bd VSS VSS nmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)}

* RESET: AND OF BOTH OUTPUTS, DELAYED
Nrp1 rstn qu VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nrp2 rstn qd VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nrn1 rstn qu rs VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nrn2 rs qd VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
NR1p r1 rstn VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ two 40n stages make the reset 50 ps at tt, 39 ps at ff_cold
NR1n r1 rstn VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NR2p r2 r1 VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NR2n r2 r1 VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NR3p RST r2 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ drives both flip-flops
NR3n RST r2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

* UP DELAYED BY THE WINDOW, SAMPLED AT THE DIV EDGE
NWu1p wu1 qu VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ six stages of 6.5 ps (FO1, tables/delay_tt.csv) and the sampler make W 54 ps at tt
NWu1n wu1 qu VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu2p wu2 wu1 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu2n wu2 wu1 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu3p wu3 wu2 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu3n wu3 wu2 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu4p wu4 wu3 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu4n wu4 wu3 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu5p wu5 wu4 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu5n wu5 wu4 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu6p wu6 wu5 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu6n wu6 wu5 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCu1p cub DIV VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCu1n cub DIV VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCu2p cu cub VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCu2n cu cub VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngmun wu6 cub mu VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ master open while the clock is low
Ngmup wu6 cu mu VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NMup mbu mu VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NMun mbu mu VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFmup1 fmup mbu VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ clocked feedback, off while the master is open
NFmup2 mu cub fmup VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFmun2 mu cu fmun VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFmun1 fmun mbu VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngsun mbu cu su VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngsup mbu cub su VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NSup ea su VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NSun ea su VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFsup1 fsup ea VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFsup2 su cu fsup VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFsun2 su cub fsun VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFsun1 fsun ea VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* DN DELAYED BY THE WINDOW, SAMPLED AT THE REF EDGE
NWd1p wd1 qd VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd1n wd1 qd VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd2p wd2 wd1 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd2n wd2 wd1 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd3p wd3 wd2 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd3n wd3 wd2 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd4p wd4 wd3 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd4n wd4 wd3 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd5p wd5 wd4 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd5n wd5 wd4 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd6p wd6 wd5 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd6n wd6 wd5 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCd1p cdb REF VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCd1n cdb REF VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCd2p cd cdb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCd2n cd cdb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngmdn wd6 cdb md VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngmdp wd6 cd md VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NMdp mbd md VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NMdn mbd md VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFmdp1 fmdp mbd VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFmdp2 md cdb fmdp VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFmdn2 md cd fmdn VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFmdn1 fmdn mbd VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngsdn mbd cd sd VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngsdp mbd cdb sd VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NSdp eb sd VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NSdn eb sd VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFsdp1 fsdp eb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFsdp2 sd cd fsdp VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFsdn2 sd cdb fsdn VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFsdn1 fsdn eb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PHOK: NEITHER SAMPLER CAUGHT AN ERROR
Nhp1 hs ea VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhp2 PHOK eb hs VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhn1 PHOK ea VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhn2 PHOK eb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 xsu VSS {cwire}
Cw2 xu VSS {cwire}
Cw3 yu VSS {cwire}
Cw4 ysu VSS {cwire}
Cw5 qu VSS {cwire}
Cw6 xbu VSS {cwire}
Cw7 au VSS {cwire}
Cw8 bu VSS {cwire}
Cw9 UP VSS {cwire}
Cw10 UPB VSS {cwire}
Cw11 xsd VSS {cwire}
Cw12 xd VSS {cwire}
Cw13 yd VSS {cwire}
Cw14 ysd VSS {cwire}
Cw15 qd VSS {cwire}
Cw16 xbd VSS {cwire}
Cw17 ad VSS {cwire}
Cw18 bd VSS {cwire}
Cw19 DN VSS {cwire}
Cw20 DNB VSS {cwire}
Cw21 rstn VSS {cwire}
Cw22 rs VSS {cwire}
Cw23 r1 VSS {cwire}
Cw24 r2 VSS {cwire}
Cw25 RST VSS {cwire}
Cw26 wu1 VSS {cwire}
Cw27 wu2 VSS {cwire}
Cw28 wu3 VSS {cwire}
Cw29 wu4 VSS {cwire}
Cw30 wu5 VSS {cwire}
Cw31 wu6 VSS {cwire}
Cw32 cub VSS {cwire}
Cw33 cu VSS {cwire}
Cw34 mu VSS {cwire}
Cw35 mbu VSS {cwire}
Cw36 su VSS {cwire}
Cw37 ea VSS {cwire}
Cw38 fmup VSS {cwire}
Cw39 fmun VSS {cwire}
Cw40 fsup VSS {cwire}
Cw41 fsun VSS {cwire}
Cw42 wd1 VSS {cwire}
Cw43 wd2 VSS {cwire}
Cw44 wd3 VSS {cwire}
Cw45 wd4 VSS {cwire}
Cw46 wd5 VSS {cwire}
Cw47 wd6 VSS {cwire}
Cw48 cdb VSS {cwire}
Cw49 cd VSS {cwire}
Cw50 md VSS {cwire}
Cw51 mbd VSS {cwire}
Cw52 sd VSS {cwire}
Cw53 eb VSS {cwire}
Cw54 fmdp VSS {cwire}
Cw55 fmdn VSS {cwire}
Cw56 fsdp VSS {cwire}
Cw57 fsdn VSS {cwire}
Cw58 hs VSS {cwire}
Cw59 PHOK VSS {cwire}
.ends pfd
