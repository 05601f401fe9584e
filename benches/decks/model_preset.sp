* model_preset: the eight preset levels, then C1 driven from the slowest level to the fastest
.param tswitch=2n tstop=300n
.csparam vddc={vdd}
.option rshunt=1e12 noopiter

.subckt pumpdrive in out vdd vss
Nnfirst mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfirst mid in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnlast out mid vss vss nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplast out mid vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw mid vss {cwire}
.ends pumpdrive

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* DETECTOR IDLE, PRESET HIGH, CODES 16
vspreset spreset 0 {vdd}
xpreset spreset preset vdrive 0 pumpdrive
vhigh chigh 0 {vdd}
* DC values for the level search; the transient starts at the slowest level and steps at tswitch
vpsel0 psel0 0 dc 0 pulse(0 {vdd} {tswitch} 20p 20p 1 2)
vpsel1 psel1 0 dc 0 pulse(0 {vdd} {tswitch} 20p 20p 1 2)
vpsel2 psel2 0 dc 0 pulse(0 {vdd} {tswitch} 20p 20p 1 2)
xcp 0 chigh 0 chigh chigh 0 0 0 0 chigh 0 0 0 0 chigh preset psel0 psel1 psel2 vi vp vdd 0 cp
xlpf vi vp vctrl vdd 0 lpf

.option method=trap
.tran 0.2n {tstop} 0 0.2n

.control
foreach level 0 1 2 3 4 5 6 7
  let p = $level
  let b0 = p - 2*floor(p/2)
  let b1 = floor(p/2) - 2*floor(p/4)
  let b2 = floor(p/4) - 2*floor(p/8)
  alter vpsel0 dc=$&b0*$&vddc
  alter vpsel1 dc=$&b1*$&vddc
  alter vpsel2 dc=$&b2*$&vddc
  op
  let level = v(vi)
  let levelp = v(vp)
  echo "level{$level} = $&level"
  echo "levelp{$level} = $&levelp"
end

* SLOWEST TO FASTEST
run
meas tran start find v(vi) at=1.9n
meas tran final find v(vi) at=299n
let v10 = start + 0.1*(final - start)
let v90 = start + 0.9*(final - start)
meas tran t10 when v(vi)=$&v10 cross=1
meas tran t90 when v(vi)=$&v90 cross=1
meas tran p90 when v(vp)=$&v90 cross=1
.endc
.end
