* model_preset: C1 driven from the slowest preset level to the fastest, then the eight levels
.param tswitch=400n tlong=700n thold=400n
.param tstop={tswitch+tlong+6*thold}
.csparam tswitch={tswitch}
.csparam tlong={tlong}
.csparam thold={thold}
.option rshunt=1e12 noopiter

.subckt pumpdrive in out vdd vss
Nnfirst mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfirst mid in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnlast out mid vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplast out mid vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw mid vss {cwire_layout}
.ends pumpdrive

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* DETECTOR IDLE, PRESET HIGH, CODES 16
vspreset spreset 0 {vdd}
xpreset spreset preset vdrive 0 pumpdrive
vhigh chigh 0 {vdd}

* LEVELS 0, 7, 6 ... 1
* The third revision's pump has no operating point at levels 5 and 6 at ff_cold, so the run
* starts from level 0's and carries the solution through the others. The step from 0 to 7 at
* tswitch gives the time constant, and each level is read at the end of its hold.
vpsel0 psel0 0 pwl(0 0 {tswitch} 0 {tswitch+20p} {vdd} {tswitch+tlong} {vdd} {tswitch+tlong+20p} 0
+ {tswitch+tlong+thold} 0 {tswitch+tlong+thold+20p} {vdd} {tswitch+tlong+2*thold} {vdd}
+ {tswitch+tlong+2*thold+20p} 0 {tswitch+tlong+3*thold} 0 {tswitch+tlong+3*thold+20p} {vdd}
+ {tswitch+tlong+4*thold} {vdd} {tswitch+tlong+4*thold+20p} 0 {tswitch+tlong+5*thold} 0
+ {tswitch+tlong+5*thold+20p} {vdd})
vpsel1 psel1 0 pwl(0 0 {tswitch} 0 {tswitch+20p} {vdd} {tswitch+tlong+thold} {vdd}
+ {tswitch+tlong+thold+20p} 0 {tswitch+tlong+3*thold} 0 {tswitch+tlong+3*thold+20p} {vdd}
+ {tswitch+tlong+5*thold} {vdd} {tswitch+tlong+5*thold+20p} 0)
vpsel2 psel2 0 pwl(0 0 {tswitch} 0 {tswitch+20p} {vdd} {tswitch+tlong+3*thold} {vdd}
+ {tswitch+tlong+3*thold+20p} 0)
xcp 0 chigh 0 chigh chigh 0 0 0 0 chigh 0 0 0 0 chigh preset psel0 psel1 psel2 vi vp vdd 0 cp
xlpf vi vp vctrl vdd 0 lpf

.option method=trap
.tran 0.2n {tstop} 0 0.5n

.control
run

* SLOWEST TO FASTEST
let tstart = tswitch - 0.1n
let tfinal = tswitch + 297n
meas tran start find v(vi) at=$&tstart
meas tran final find v(vi) at=$&tfinal
let v10 = start + 0.1*(final - start)
let v90 = start + 0.9*(final - start)
meas tran t10 when v(vi)=$&v10 cross=1 from=$&tstart
meas tran t90 when v(vi)=$&v90 cross=1 from=$&tstart
meas tran p90 when v(vp)=$&v90 cross=1 from=$&tstart

* LEVELS, AND THEIR DRIFT OVER THE LAST 100 NS OF EACH HOLD
let tend = tswitch - 0.1n
meas tran level0 find v(vi) at=$&tend
meas tran levelp0 find v(vp) at=$&tend
let tend = tend - 100n
meas tran early0 find v(vi) at=$&tend
foreach level 7 6 5 4 3 2 1
  let tend = tswitch + tlong + (7 - $level)*thold - 1n
  meas tran level{$level} find v(vi) at=$&tend
  meas tran levelp{$level} find v(vp) at=$&tend
  let tend = tend - 100n
  meas tran early{$level} find v(vi) at=$&tend
end
echo "model_preset done"
.endc
.end
