* pump_balance: net charge a comparison with UP and DN pulses together, as in lock, after the servo settles
.param vmid=0.265 width=50p period=2n mode=1 code=16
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

* DETECTOR OUTPUTS
* 20 ps source edges, sharpened by two inverters; the operating point is the idle state, which
* the servo has balanced, and the pulses start 2 ns in
vsup sup 0 pulse(0 {vdd} 2n 20p 20p {width-20p} {period})
vsupb supb 0 pulse({vdd} 0 2n 20p 20p {width-20p} {period})
vsdn sdn 0 pulse(0 {vdd} 2n 20p 20p {width-20p} {period})
vsdnb sdnb 0 pulse({vdd} 0 2n 20p 20p {width-20p} {period})
xup sup up vdrive 0 pumpdrive
xupb supb upb vdrive 0 pumpdrive
xdn sdn dn vdrive 0 pumpdrive
xdnb sdnb dnb vdrive 0 pumpdrive

* CODES
vmode mode 0 {mode*vdd}
vc0 c0 0 {vdd*(code - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

* PUMPS, OUTPUTS HELD
xcp up upb dn dnb mode c0 c1 c2 c3 c4 c0 c1 c2 c3 c4 0 0 0 0 vi vp vdd 0 cp
vvi vctrl vi 0
vvp vctrl vp 0
vhold vctrl 0 {vmid}

.option method=trap
.tran 1p 32n 0 10p

.control
* -i(vvi) is current pushed into VI; ten periods from 12 to 32 ns, pulses at 12, 14 ... 30 ns
run
meas tran q_int integ i(vvi) from=11.5n to=31.5n
meas tran q_prop integ i(vvp) from=11.5n to=31.5n
meas tran dummy_int find v(xcp.dummy_i) at=31.5n
meas tran dummy_prop find v(xcp.dummy_p) at=31.5n
let half = vddc/2
meas tran w_up trig v(up) val=$&half rise=6 targ v(up) val=$&half fall=6
meas tran w_dn trig v(dn) val=$&half rise=6 targ v(dn) val=$&half fall=6
echo "pump_balance done"
.endc
.end
