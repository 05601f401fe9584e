* pump_pulse: charge per detector pulse at 500 MHz, UP alone, DN alone, both as in lock
.param iref=15u vmid=0.32 width=50p period=2n
.csparam vddc={vdd}
* a 1 Tohm shunt on every node keeps the Newton matrix regular; 0.3 pA at 0.3 V
.option rshunt=1e12 noopiter
.csparam width={width}
.csparam period={period}

.subckt pumpdrive in out vdd vss
Nnfirst mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfirst mid in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnlast out mid vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplast out mid vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw mid vss {cwire}
.ends pumpdrive

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
* Iref sinks out of IREF, as the bias generator's NMOS copy takes it
iiref iref 0 {iref}

* DETECTOR OUTPUTS
* 20 ps source edges, sharpened by two inverters; complements from their own chains
vsup sup 0 pulse(0 {vdd} 1n 20p 20p {width-20p} {period})
vsupb supb 0 pulse({vdd} 0 1n 20p 20p {width-20p} {period})
vsdn sdn 0 pulse(0 {vdd} 1n 20p 20p {width-20p} {period})
vsdnb sdnb 0 pulse({vdd} 0 1n 20p 20p {width-20p} {period})
xup sup up vdrive 0 pumpdrive
xupb supb upb vdrive 0 pumpdrive
xdn sdn dn vdrive 0 pumpdrive
xdnb sdnb dnb vdrive 0 pumpdrive

* CODES 8
vhigh chigh 0 {vdd}
xcp up upb dn dnb iref 0 0 0 chigh 0 0 0 0 chigh 0 0 0 0 vi vp vdd 0 cp
vvi vi 0 {vmid}
vvp vp 0 {vmid}

.option method=trap
.tran 1p 9n 0 1p

.control
* i(vvi) > 0 is charge pushed into VI; three periods, pulses at 3, 5 and 7 ns
let half = vddc/2
let high = width - 20p

* BOTH, AS IN LOCK
run
meas tran w_up trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran w_dn trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
meas tran q_both_int integ i(vvi) from=2.5n to=8.5n
meas tran q_both_prop integ i(vvp) from=2.5n to=8.5n
meas tran i_supply avg i(vdd) from=2.5n to=8.5n
meas tran dummy_min min v(xcp.dummy) from=2.5n to=8.5n
meas tran dummy_max max v(xcp.dummy) from=2.5n to=8.5n

* UP ALONE
alter @vsdn[pulse] = [ 0 0 1n 20p 20p 30p 2n ]
alter @vsdnb[pulse] = [ $&vddc $&vddc 1n 20p 20p 30p 2n ]
run
meas tran q_up_int integ i(vvi) from=2.5n to=8.5n
meas tran q_up_prop integ i(vvp) from=2.5n to=8.5n
meas tran dummy_up_max max v(xcp.dummy) from=2.5n to=8.5n

* DN ALONE
alter @vsdn[pulse] = [ 0 $&vddc 1n 20p 20p $&high $&period ]
alter @vsdnb[pulse] = [ $&vddc 0 1n 20p 20p $&high $&period ]
alter @vsup[pulse] = [ 0 0 1n 20p 20p 30p 2n ]
alter @vsupb[pulse] = [ $&vddc $&vddc 1n 20p 20p 30p 2n ]
run
meas tran q_dn_int integ i(vvi) from=2.5n to=8.5n
meas tran q_dn_prop integ i(vvp) from=2.5n to=8.5n
meas tran dummy_dn_min min v(xcp.dummy) from=2.5n to=8.5n
.endc
.end
