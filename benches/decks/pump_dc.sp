* pump_dc: pump currents against VCTRL at codes 1, 8 and 31, and the floor with Iref off
.param iref=15u vmid=0.32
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
rleak iref 0 1g

* DETECTOR OUTPUTS, HELD
vsup sup 0 0
vsupb supb 0 {vdd}
vsdn sdn 0 0
vsdnb sdnb 0 {vdd}
xup sup up vdrive 0 pumpdrive
xupb supb upb vdrive 0 pumpdrive
xdn sdn dn vdrive 0 pumpdrive
xdnb sdnb dnb vdrive 0 pumpdrive

* CODES
vci0 ci0 0 0
vci1 ci1 0 0
vci2 ci2 0 0
vci3 ci3 0 {vdd}
vci4 ci4 0 0
vcp0 cp0 0 0
vcp1 cp1 0 0
vcp2 cp2 0 0
vcp3 cp3 0 {vdd}
vcp4 cp4 0 0

* PUMPS, OUTPUTS HELD
xcp up upb dn dnb iref ci0 ci1 ci2 ci3 ci4 cp0 cp1 cp2 cp3 cp4 0 0 0 vi vp vdd 0 cp
vsweep vctrl 0 {vmid}
vvi vi vctrl 0
vvp vp vctrl 0

.control
* i(vvi) > 0 is current pushed into VI by the pump; one DC sweep of VCTRL a code and side
set wr_singlescale
set wr_vecnames
foreach code 1 8 31
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  alter vci0 dc=$&b0*$&vddc
  alter vci1 dc=$&b1*$&vddc
  alter vci2 dc=$&b2*$&vddc
  alter vci3 dc=$&b3*$&vddc
  alter vci4 dc=$&b4*$&vddc
  alter vcp0 dc=$&b0*$&vddc
  alter vcp1 dc=$&b1*$&vddc
  alter vcp2 dc=$&b2*$&vddc
  alter vcp3 dc=$&b3*$&vddc
  alter vcp4 dc=$&b4*$&vddc
  alter vsup dc=$&vddc
  alter vsupb dc=0
  dc vsweep 0.05 0.65 0.01
  wrdata pump_dc_up_c{$code}.dat i(vvi) i(vvp)
  alter vsup dc=0
  alter vsupb dc=$&vddc
  alter vsdn dc=$&vddc
  alter vsdnb dc=0
  dc vsweep 0.05 0.65 0.01
  wrdata pump_dc_dn_c{$code}.dat i(vvi) i(vvp)
  alter vsdn dc=0
  alter vsdnb dc=$&vddc
end

* FLOOR, IREF OFF; 1 Gohm holds IREF under 1 nA
alter iiref dc=0
alter vsup dc=$&vddc
alter vsupb dc=0
dc vsweep 0.05 0.65 0.01
wrdata pump_dc_up_floor.dat i(vvi) i(vvp)
alter vsup dc=0
alter vsupb dc=$&vddc
alter vsdn dc=$&vddc
alter vsdnb dc=0
dc vsweep 0.05 0.65 0.01
wrdata pump_dc_dn_floor.dat i(vvi) i(vvp)
echo "pump_dc done"
.endc
.end
