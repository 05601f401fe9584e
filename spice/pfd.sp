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
NAup au qu VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ two P fins, since the pass gate hands on a falling qu fast: with one, UP fell 2 to 5 ps after DNB rose
NAun au qu VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ntun qu VDD bu VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ always-on pass gate matches the inverter on the other branch
Ntup qu VSS bu VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXu1p bu au VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ weak cross-coupling aligns the two crossings
NXu1n bu au VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXu2p au bu VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NXu2n au bu VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NOup UP au VDD VDD pmos_lvt l=20n nfin=3 delvtrand={mm*agauss(0,vt_sigma,1)} $ taper near 3: au's 3 fins, these 6, the pump's 16 slvt switch fins a net (6.7 ps at FO3, tables/delay_tt.csv)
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
NAdp ad qd VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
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
NDdn VSS DN VSS VSS nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ dummy gate: the pump's PMOS switches on DN and DNB take 2.0 to 2.3 fins' charge a swing less than its NMOS switches on UP and UPB
NDdnb VSS DNB VSS VSS nmos_slvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}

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
NWu1p wu1 qu VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ slvt then lvt (6.5 and 7.6 ps at FO1, tables/delay_tt.csv): W 37.5 ps at tt, 48 at ss_hot, 28 at ff_cold; slvt first keeps qu's load
NWu1n wu1 qu VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu2p wu2 wu1 VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu2n wu2 wu1 VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu3p wu3 wu2 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ clock only: holds the flag clock back past the samplers' settling
NWu3n wu3 wu2 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu4p wu4 wu3 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWu4n wu4 wu3 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCu1p cub DIV VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCu1n cub DIV VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCu2p cu cub VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCu2n cu cub VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngmun wu2 cub mu VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ master open while the clock is low
Ngmup wu2 cu mu VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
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
NWd2p wd2 wd1 VDD VDD pmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd2n wd2 wd1 VSS VSS nmos_lvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd3p wd3 wd2 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ clock only: holds the flag clock back past the samplers' settling
NWd3n wd3 wd2 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd4p wd4 wd3 VDD VDD pmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NWd4n wd4 wd3 VSS VSS nmos_slvt l=40n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCd1p cdb REF VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCd1n cdb REF VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCd2p cd cdb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NCd2n cd cdb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngmdn wd2 cdb md VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngmdp wd2 cd md VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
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

* FLAG CLOCK: BOTH WINDOW CHAINS HIGH, ONCE A COMPARISON, AFTER BOTH SAMPLERS
Nk1p1 k1 wu4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ from the chains, not the reset net, so UP and DN keep their timing
Nk1p2 k1 wd4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nk1n1 k1 wu4 k1s VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nk1n2 k1s wd4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nk2p k2 k1 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ ten gate fins
Nk2n k2 k1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nk3p k3 k2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ k3 opens the latches only after k2 has shut the master
Nk3n k3 k2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PREVIOUS FLAGS: LATCHES OPEN WHILE THE CLOCK IS HIGH
Ngpan ea k2 pa VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ pa holds the last comparison's ea until the next clock
Ngpap ea k3 pa VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NPap pab pa VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NPan pab pa VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFpap1 fpap pab VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ clocked feedback, off while the latch is open
NFpap2 pa k2 fpap VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFpan2 pa k3 fpan VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFpan1 fpan pab VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngpbn eb k2 pb VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngpbp eb k3 pb VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NPbp pbb pb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NPbn pbb pb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFpbp1 fpbp pbb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFpbp2 pb k2 fpbp VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFpbn2 pb k3 fpbn VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFpbn1 fpbn pbb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PAIR RULE: LOW WHEN THIS COMPARISON AND THE LAST FLAGGED THE SAME SIDE
Nhan1 hn ea han VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ one fin: settles 19 ps before k1 falls at tt, 15 ps at ff_cold
Nhan2 han pa VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhbn1 hn eb hbn VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhbn2 hbn pb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhap1 hp ea VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhap2 hp pa VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhbp1 hn eb hp VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nhbp2 hn pb hp VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PHOK FLIP-FLOP: ONE UPDATE A COMPARISON, NO GLITCH
Ngomn hn k1 om VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ master open while the clock is low
Ngomp hn k2 om VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NOmp omb om VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NOmn omb om VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFomp1 fomp omb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFomp2 om k1 fomp VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFomn2 om k2 fomn VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFomn1 fomn omb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngosn omb k2 os VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Ngosp omb k1 os VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NOsp PHOK os VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ drives one logic gate
NOsn PHOK os VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFosp1 fosp PHOK VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFosp2 os k2 fosp VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFosn2 os k1 fosn VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
NFosn1 fosn PHOK VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

Cw1 xsu VSS {cwire_layout}
Cw2 xu VSS {cwire_layout}
Cw3 yu VSS {cwire_layout}
Cw4 ysu VSS {cwire_layout}
Cw5 qu VSS {cwire_layout}
Cw6 xbu VSS {cwire_layout}
Cw7 au VSS {cwire_layout}
Cw8 bu VSS {cwire_layout}
Cw9 UP VSS {cwire_layout}
Cw10 UPB VSS {cwire_layout}
Cw11 xsd VSS {cwire_layout}
Cw12 xd VSS {cwire_layout}
Cw13 yd VSS {cwire_layout}
Cw14 ysd VSS {cwire_layout}
Cw15 qd VSS {cwire_layout}
Cw16 xbd VSS {cwire_layout}
Cw17 ad VSS {cwire_layout}
Cw18 bd VSS {cwire_layout}
Cw19 DN VSS {cwire_layout}
Cw20 DNB VSS {cwire_layout}
Cw21 rstn VSS {cwire_layout}
Cw22 rs VSS {cwire_layout}
Cw23 r1 VSS {cwire_layout}
Cw24 r2 VSS {cwire_layout}
Cw25 RST VSS {cwire_layout}
Cw26 wu1 VSS {cwire_layout}
Cw27 wu2 VSS {cwire_layout}
Cw28 wu3 VSS {cwire_layout}
Cw29 wu4 VSS {cwire_layout}
Cw30 cub VSS {cwire_layout}
Cw31 cu VSS {cwire_layout}
Cw32 mu VSS {cwire_layout}
Cw33 mbu VSS {cwire_layout}
Cw34 su VSS {cwire_layout}
Cw35 ea VSS {cwire_layout}
Cw36 fmup VSS {cwire_layout}
Cw37 fmun VSS {cwire_layout}
Cw38 fsup VSS {cwire_layout}
Cw39 fsun VSS {cwire_layout}
Cw40 wd1 VSS {cwire_layout}
Cw41 wd2 VSS {cwire_layout}
Cw42 wd3 VSS {cwire_layout}
Cw43 wd4 VSS {cwire_layout}
Cw44 cdb VSS {cwire_layout}
Cw45 cd VSS {cwire_layout}
Cw46 md VSS {cwire_layout}
Cw47 mbd VSS {cwire_layout}
Cw48 sd VSS {cwire_layout}
Cw49 eb VSS {cwire_layout}
Cw50 fmdp VSS {cwire_layout}
Cw51 fmdn VSS {cwire_layout}
Cw52 fsdp VSS {cwire_layout}
Cw53 fsdn VSS {cwire_layout}
Cw54 k1 VSS {cwire_layout}
Cw55 k1s VSS {cwire_layout}
Cw56 k2 VSS {cwire_layout}
Cw57 k3 VSS {cwire_layout}
Cw58 pa VSS {cwire_layout}
Cw59 pab VSS {cwire_layout}
Cw60 fpap VSS {cwire_layout}
Cw61 fpan VSS {cwire_layout}
Cw62 pb VSS {cwire_layout}
Cw63 pbb VSS {cwire_layout}
Cw64 fpbp VSS {cwire_layout}
Cw65 fpbn VSS {cwire_layout}
Cw66 han VSS {cwire_layout}
Cw67 hbn VSS {cwire_layout}
Cw68 hp VSS {cwire_layout}
Cw69 hn VSS {cwire_layout}
Cw70 om VSS {cwire_layout}
Cw71 omb VSS {cwire_layout}
Cw72 fomp VSS {cwire_layout}
Cw73 fomn VSS {cwire_layout}
Cw74 os VSS {cwire_layout}
Cw75 fosp VSS {cwire_layout}
Cw76 fosn VSS {cwire_layout}
Cw77 PHOK VSS {cwire_layout}
.ends pfd
