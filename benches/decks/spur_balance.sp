* spur_balance: pump currents at set detector states and the charge of each comparison into the held filter nodes, one mode
.param vctrl=0.25 de=1 icpi=16 icpp=16 step=100p width=60p gap=0.7n mm=0 comparisons=3
.param start=0.3n release=0.25n
.csparam vddc={vdd}
.csparam gap={gap}
.csparam start={start}
.csparam comparisons={comparisons}
* 10 Gohm on every node keeps the operating point's matrix regular (30 pA at 0.3 V); KLU takes
* a fifth off this deck's CPU with equal figures (seed 1 at tt)
.option rshunt=1e10 method=trap klu

* Bench drivers, with no mismatch of their own: the detector's inputs see pmerge's 3-fin output
.subckt edgedrive in out vdd vss
Nnfirst mid in vss vss nmos_lvt l=20n nfin=1
Npfirst mid in vdd vdd pmos_lvt l=20n nfin=1
Nnlast out mid vss vss nmos_lvt l=20n nfin=3
Nplast out mid vdd vdd pmos_lvt l=20n nfin=3
Cw1 mid vss {cwire_layout}
Cw2 out vss {cwire_layout}
.ends edgedrive

* SUPPLY, MODE AND CODES
* one mode a deck: de is 1 in double-edge mode, and the code bits come from icpi and icpp
vdd vdd 0 {vdd}
vmode mode 0 {de*vdd}
vi0 ci0 0 {(floor(icpi/1) - 2*floor(icpi/2))*vdd}
vi1 ci1 0 {(floor(icpi/2) - 2*floor(icpi/4))*vdd}
vi2 ci2 0 {(floor(icpi/4) - 2*floor(icpi/8))*vdd}
vi3 ci3 0 {(floor(icpi/8) - 2*floor(icpi/16))*vdd}
vi4 ci4 0 {(floor(icpi/16) - 2*floor(icpi/32))*vdd}
vp0 cp0 0 {(floor(icpp/1) - 2*floor(icpp/2))*vdd}
vp1 cp1 0 {(floor(icpp/2) - 2*floor(icpp/4))*vdd}
vp2 cp2 0 {(floor(icpp/4) - 2*floor(icpp/8))*vdd}
vp3 cp3 0 {(floor(icpp/8) - 2*floor(icpp/16))*vdd}
vp4 cp4 0 {(floor(icpp/16) - 2*floor(icpp/32))*vdd}

* REFERENCE AND DIVIDER PULSES
* A pulse on both inputs at 0.1 ns resets the detector. Three comparisons follow a gap apart,
* each in the middle of its window: the divider pulse comes on time, a step early and a step
* late. The on-time comparison goes first, so that it starts from the idle state itself.
vref sref 0 pwl(0 0 90p 0 110p {vdd} {90p+width} {vdd} {110p+width} 0
+ {start+0.5*gap-10p} 0 {start+0.5*gap+10p} {vdd} {start+0.5*gap+width-10p} {vdd} {start+0.5*gap+width+10p} 0
+ {start+1.5*gap-10p} 0 {start+1.5*gap+10p} {vdd} {start+1.5*gap+width-10p} {vdd} {start+1.5*gap+width+10p} 0
+ {start+2.5*gap-10p} 0 {start+2.5*gap+10p} {vdd} {start+2.5*gap+width-10p} {vdd} {start+2.5*gap+width+10p} 0)
vdiv sdiv 0 pwl(0 0 90p 0 110p {vdd} {90p+width} {vdd} {110p+width} 0
+ {start+0.5*gap-10p} 0 {start+0.5*gap+10p} {vdd} {start+0.5*gap+width-10p} {vdd} {start+0.5*gap+width+10p} 0
+ {start+1.5*gap-step-10p} 0 {start+1.5*gap-step+10p} {vdd} {start+1.5*gap-step+width-10p} {vdd} {start+1.5*gap-step+width+10p} 0
+ {start+2.5*gap+step-10p} 0 {start+2.5*gap+step+10p} {vdd} {start+2.5*gap+step+width-10p} {vdd} {start+2.5*gap+step+width+10p} 0)
xdref sref ref vdd 0 edgedrive
xddiv sdiv div vdd 0 edgedrive

* DETECTOR AND PUMPS, FILTER NODES HELD AT VCTRL
* The detector has its own supply, off in every operating point and up by 60 ps of the
* transient, before the reset pulse. Powered, its dynamic and keeper nodes gave DC solutions that
* gmin and source stepping could not find for some seeds (8, 11, 13, 21 and 23 at tt), and the
* pseudo-transient that found them left the pump's idle current 45 nA off its DC value (seed 1
* at tt); off, every operating point is the pump's, as in the pump bench.
vpfd vddpfd 0 pwl(0 0 20p 0 60p {vdd})
xpfd ref div up upb dn dnb phok vddpfd 0 pfd
Cphok phok 0 {cwire_layout}
xcp up upb dn dnb mode ci0 ci1 ci2 ci3 ci4 cp0 cp1 cp2 cp3 cp4 0 0 0 0 vi vp vdd 0 cp
vvi vctrl vi 0
vvp vctrl vp 0
vhold vctrl 0 {vctrl}

* DETECTOR STATE
* The detector's outputs are held by these sources through 1 ohm in every operating point. In the
* transient the switches open at release, after the reset pulse, and then load the outputs with
* 1 Tohm.
vfup fup 0 0
vfupb fupb 0 {vdd}
vfdn fdn 0 0
vfdnb fdnb 0 {vdd}
vrelease held 0 pwl(0 1 {release} 1 {release+10p} 0)
sup up fup held 0 hold on
supb upb fupb held 0 hold on
sdn dn fdn held 0 hold on
sdnb dnb fdnb held 0 hold on
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
* One deck takes one mode. Operating points by ngspice's own sequence (Newton, then gmin and
* source stepping); an attempt after a failed one changes only the node shunts.
* i(vvi) and i(vvp) are the currents that the pumps take out of VI and VP. State 1 holds UP and
* 2 DN. The transient's operating point, its first point, is the idle state's.
let a = start
* the transient's end: three comparisons for the part without mismatch, the on-time one for a seed
let stop = a + comparisons*gap

* DC CURRENTS AT EACH DETECTOR STATE
foreach state 1 2
  let upon = ($state eq 1)
  let dnon = ($state eq 2)
  alter vfup dc=upon*$&vddc
  alter vfupb dc=(1 - upon)*$&vddc
  alter vfdn dc=dnon*$&vddc
  alter vfdnb dc=(1 - dnon)*$&vddc
  * A failed operating point leaves the 1 A placeholder, and the run stops there rather than
  * spend its CPU on the rest.
  let out_vi = 1
  let out_vp = 1
  op
  let out_vi = i(vvi)
  let out_vp = i(vvp)
  if abs(out_vi) > 0.5
    echo "Error: operating point failed, run stopped"
    rusage time
    quit
  end
  echo "dc_s{$state} = $&out_vi $&out_vp"
  destroy all
end

* COMPARISONS FROM THE IDLE STATE
alter vfdn dc=0
alter vfdnb dc=$&vddc
* largest step: the bench writes it by process (2.5 ps, 1.25 ps at ff)
let points = 0
tran 1p $&stop 0 2.5p
let points = length(time)
if points < 2
  echo "Error: transient failed, run stopped"
  rusage time
  quit
end
meas tran up_start find v(up) at=$&a
meas tran dn_start find v(dn) at=$&a
meas tran dummy_start find v(xcp.dummy_p) at=$&a
* the last point, since one rounding step can leave it short of stop
let last = length(time) - 1
if time[last] < stop - 1e-12
  echo "Error: transient ended before its stop, run stopped"
  rusage time
  quit
end
let dummy_end = v(xcp.dummy_p)[last]
echo "state = $&up_start $&dn_start $&dummy_start $&dummy_end"
write balance.raw i(vvi) i(vvp)
echo "points = $&points"
destroy all
rusage time
echo "spur_balance done"
.endc
.end
