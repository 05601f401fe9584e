* pump_release: VI from the high clamp's settled level when UP takes over, pumps at their codes or at 0
.param code=16
.csparam vddc={vdd}
* a 1 Tohm shunt on every node keeps the Newton matrix regular; 0.3 pA at 0.3 V
.option rshunt=1e12 noopiter

.subckt pumpdrive in out vdd vss
Nnfirst mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfirst mid in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnlast out mid vss vss nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplast out mid vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw mid vss {cwire_layout}
.ends pumpdrive

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* DN HELD AT CODE 31 UNTIL 1 NS, THEN UP HELD
* The operating point is the clamp's settled level with DN on; the codes then drop to the
* tested value as UP takes over, as after a lost reference returns with the ring slow.
vsup sup 0 pwl(0 0 1n 0 1.02n {vdd})
vsupb supb 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vsdn sdn 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vsdnb sdnb 0 pwl(0 0 1n 0 1.02n {vdd})
xup sup up vdrive 0 pumpdrive
xupb supb upb vdrive 0 pumpdrive
xdn sdn dn vdrive 0 pumpdrive
xdnb sdnb dnb vdrive 0 pumpdrive
vc0 c0 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd*(code - 2*floor(code/2))})
vc1 c1 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd*(floor(code/2) - 2*floor(code/4))})
vc2 c2 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd*(floor(code/4) - 2*floor(code/8))})
vc3 c3 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd*(floor(code/8) - 2*floor(code/16))})
vc4 c4 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd*(floor(code/16) - 2*floor(code/32))})

* PUMPS INTO THE FILTER
vhigh chigh 0 {vdd}
xcp up upb dn dnb chigh c0 c1 c2 c3 c4 c0 c1 c2 c3 c4 0 0 0 0 vi vp vdd 0 cp
xlpf vi vp vctrl vdd 0 lpf

.option method=trap
.tran 5p 31n 0 20p

.control
run
meas tran vi_start find v(vi) at=0.9n
meas tran vi_end find v(vi) at=31n
meas tran vctrl_start find v(vctrl) at=0.9n
meas tran vctrl_end find v(vctrl) at=31n
echo "pump_release done"
.endc
.end
