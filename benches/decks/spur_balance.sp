* spur_balance: charge of each comparison into the held filter nodes, detector and pumps open loop, over seeds
.param vctrl=0.25 icpi=16 icpp=16 step=15p width=60p gap=1n mm=0
.csparam vddc={vdd}
.csparam gap={gap}
* 10 Gohm on every node keeps the operating point's matrix regular; 30 pA at 0.3 V
.option rshunt=1e10 method=trap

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
vdd vdd 0 {vdd}
vmode mode 0 {vdd}
vi0 ci0 0 {vdd*(icpi - 2*floor(icpi/2))}
vi1 ci1 0 {vdd*(floor(icpi/2) - 2*floor(icpi/4))}
vi2 ci2 0 {vdd*(floor(icpi/4) - 2*floor(icpi/8))}
vi3 ci3 0 {vdd*(floor(icpi/8) - 2*floor(icpi/16))}
vi4 ci4 0 {vdd*(floor(icpi/16) - 2*floor(icpi/32))}
vp0 cp0 0 {vdd*(icpp - 2*floor(icpp/2))}
vp1 cp1 0 {vdd*(floor(icpp/2) - 2*floor(icpp/4))}
vp2 cp2 0 {vdd*(floor(icpp/4) - 2*floor(icpp/8))}
vp3 cp3 0 {vdd*(floor(icpp/8) - 2*floor(icpp/16))}
vp4 cp4 0 {vdd*(floor(icpp/16) - 2*floor(icpp/32))}

* REFERENCE AND DIVIDER PULSES
* Three comparisons a gap apart from gap/2: the divider pulse comes a step early, on time and a
* step late.
vref sref 0 pwl(0 0 90p 0 110p {vdd} {90p+width} {vdd} {110p+width} 0 {0.5*gap-10p} 0 {0.5*gap+10p} {vdd} {0.5*gap+width-10p} {vdd} {0.5*gap+width+10p} 0
+ {1.5*gap-10p} 0 {1.5*gap+10p} {vdd} {1.5*gap+width-10p} {vdd} {1.5*gap+width+10p} 0
+ {2.5*gap-10p} 0 {2.5*gap+10p} {vdd} {2.5*gap+width-10p} {vdd} {2.5*gap+width+10p} 0)
vdiv sdiv 0 pwl(0 0 90p 0 110p {vdd} {90p+width} {vdd} {110p+width} 0 {0.5*gap-step-10p} 0 {0.5*gap-step+10p} {vdd} {0.5*gap-step+width-10p} {vdd} {0.5*gap-step+width+10p} 0
+ {1.5*gap-10p} 0 {1.5*gap+10p} {vdd} {1.5*gap+width-10p} {vdd} {1.5*gap+width+10p} 0
+ {2.5*gap+step-10p} 0 {2.5*gap+step+10p} {vdd} {2.5*gap+step+width-10p} {vdd} {2.5*gap+step+width+10p} 0)
xdref sref ref vdd 0 edgedrive
xddiv sdiv div vdd 0 edgedrive

* DETECTOR AND PUMPS, FILTER NODES HELD AT VCTRL
xpfd ref div up upb dn dnb phok vdd 0 pfd
Cphok phok 0 {cwire_layout}
xcp up upb dn dnb mode ci0 ci1 ci2 ci3 ci4 cp0 cp1 cp2 cp3 cp4 0 0 0 0 vi vp vdd 0 cp
vvi vctrl vi 0
vvp vctrl vp 0
vhold vctrl 0 {vctrl}

* The detector's flip-flops have DC solutions with either output set, and with DN alone set the
* dummy nodes fall to ground, where their followers take 20 ns to bring them back. The dummy
* nodes are held at VCTRL for the operating point, and a pulse on both inputs at 0.1 ns resets
* the detector before the first comparison's window.
.ic v(xcp.dummy_p)={vctrl} v(xcp.dummy_i)={vctrl}

.control
* i(vvi) is the current that the pumps take out of VI; each comparison's window starts a
* quarter gap before it
let tq = gap/4
let a = gap/2 - tq
let b = a + gap
let c = b + gap
let d = c + gap
* largest step: the bench writes it by process (5 ps, 3.33 ps at ff)
tran 1p $&d 0 5p
meas tran up_start find v(up) at=$&a
meas tran dn_start find v(dn) at=$&a
meas tran dummy_start find v(xcp.dummy_p) at=$&a
meas tran dummy_end find v(xcp.dummy_p) at=$&d
meas tran q_int_lead integ i(vvi) from=$&a to=$&b
meas tran q_int_zero integ i(vvi) from=$&b to=$&c
meas tran q_int_lag integ i(vvi) from=$&c to=$&d
meas tran q_prop_lead integ i(vvp) from=$&a to=$&b
meas tran q_prop_zero integ i(vvp) from=$&b to=$&c
meas tran q_prop_lag integ i(vvp) from=$&c to=$&d
let points = length(time)
print points
rusage time
echo "spur_balance done"
.endc
.end
