* pump_clamp: VCTRL clamp levels against code-31 pumps held on, and clamp leakage inside the range
.param vlow=0.2 vhigh=0.33
.csparam vddc={vdd}
* a 10 Gohm shunt on every node: with 1 Tohm the code-31 UP operating point failed at ff_cold;
* it adds up to 0.3 nA to the leakage figures
.option rshunt=1e10 noopiter
.csparam vlow={vlow}
.csparam vhigh={vhigh}

.subckt pumpdrive in out vdd vss
Nnfirst mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfirst mid in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnlast out mid vss vss nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplast out mid vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw mid vss {cwire_layout}
.ends pumpdrive

* SUPPLIES
vdd vdd 0 {vdd}
vfilter vfilter 0 {vdd}
vdrive vdrive 0 {vdd}

* UP HELD
vsup sup 0 {vdd}
vsupb supb 0 0
vsdn sdn 0 0
vsdnb sdnb 0 {vdd}
xup sup up vdrive 0 pumpdrive
xupb supb upb vdrive 0 pumpdrive
xdn sdn dn vdrive 0 pumpdrive
xdnb sdnb dnb vdrive 0 pumpdrive

* PUMPS AT CODE 31 INTO THE FILTER
vhigh chigh 0 {vdd}
xcp up upb dn dnb chigh chigh chigh chigh chigh chigh chigh chigh chigh chigh chigh 0 0 0 0 vi vp vdd 0 cp
xlpf vi vp vctrl vfilter 0 lpf

* SECOND FILTER, VI AND VP HELD, FOR LEAKAGE
vleakdd leakdd 0 {vdd}
vleakvi leakvi 0 {vhigh}
vleakvp leakvp 0 {vhigh}
xleak leakvi leakvp leakvctrl leakdd 0 lpf

.control
op
echo "clamp_low = $&v(vctrl)"
echo "clamp_low_vi = $&v(vi)"
alter vsup dc=0
alter vsupb dc=$&vddc
alter vsdn dc=$&vddc
alter vsdnb dc=0
op
echo "clamp_high = $&v(vctrl)"
echo "clamp_high_vi = $&v(vi)"
echo "filter_supply = $&i(vfilter)"

* LEAKAGE: current the clamps draw from VI and VP together at the usable range's ends
alter vleakvi dc=$&vlow
alter vleakvp dc=$&vlow
op
let leak = i(vleakvi) + i(vleakvp)
echo "leak_vlow = $&leak"
alter vleakvi dc=$&vhigh
alter vleakvp dc=$&vhigh
op
let leak = i(vleakvi) + i(vleakvp)
echo "leak_vhigh = $&leak"
.endc
.end
