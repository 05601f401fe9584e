* pump_preset: C1 driven from a rail to each tap by the preset buffer
.param iref=15u vstart=0
.csparam vddc={vdd}
* a 1 Tohm shunt on every node keeps the Newton matrix regular; 0.3 pA at 0.3 V
.option rshunt=1e12 noopiter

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

* DETECTOR IDLE, PRESET HIGH
* C1 and C2 start at the rail with PRESET already high, so the settling clock starts at 0
vspreset spreset 0 {vdd}
xpreset spreset preset vdrive 0 pumpdrive
vpsel0 psel0 0 0
vpsel1 psel1 0 0
vhigh chigh 0 {vdd}
xcp 0 chigh 0 chigh iref 0 0 0 chigh 0 0 0 0 chigh 0 preset psel0 psel1 vi vp vdd 0 cp
xlpf vi vp vctrl vdd 0 lpf

.ic v(vi)={vstart} v(vp)={vstart}
.option method=trap
.tran 0.1n 300n 0 0.1n

.control
* settled: C1 (VI) stays within 5 mV of its level at 300 ns
* TAP LOW
alter vpsel0 dc=0
alter vpsel1 dc=0
run
meas tran level_low find v(vi) at=300n
meas tran ladder_low find v(xcp.tap) at=300n
let outside = time * (abs(v(vi) - level_low) gt 0.005)
let settle_low = vecmax(outside)
echo "settle_low = $&settle_low"

* TAP MID
alter vpsel0 dc=$&vddc
alter vpsel1 dc=0
run
meas tran level_mid find v(vi) at=300n
meas tran ladder_mid find v(xcp.tap) at=300n
let outside = time * (abs(v(vi) - level_mid) gt 0.005)
let settle_mid = vecmax(outside)
echo "settle_mid = $&settle_mid"

* TAP HIGH
alter vpsel0 dc=0
alter vpsel1 dc=$&vddc
run
meas tran level_high find v(vi) at=300n
meas tran ladder_high find v(xcp.tap) at=300n
let outside = time * (abs(v(vi) - level_high) gt 0.005)
let settle_high = vecmax(outside)
echo "settle_high = $&settle_high"
.endc
.end
