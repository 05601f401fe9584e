* model_pump: DN currents of both pumps against VCTRL at codes 0, 16 and 31, both modes
.param vlow=0.10 vhigh=0.45 tramp=2u
.csparam vddc={vdd}
.csparam vlow={vlow}
.csparam vhigh={vhigh}
.csparam tramp={tramp}
* a 10 Gohm shunt on every node keeps the Newton matrix regular (30 pA at 0.3 V); with 1 Tohm
* and inverter drivers the first point failed at ff_cold
.option rshunt=1e10

* SUPPLIES
vdd vdd 0 {vdd}

* DETECTOR OUTPUTS, HELD
* held at the rails, as the detector's drivers hold them between pulses
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* MODE AND CODES
vmode mode 0 {vdd}
vci0 ci0 0 0
vci1 ci1 0 0
vci2 ci2 0 0
vci3 ci3 0 0
vci4 ci4 0 0
vcp0 cp0 0 0
vcp1 cp1 0 0
vcp2 cp2 0 0
vcp3 cp3 0 0
vcp4 cp4 0 0

* PUMPS, OUTPUTS HELD AT VCTRL
xcp up upb dn dnb mode ci0 ci1 ci2 ci3 ci4 cp0 cp1 cp2 cp3 cp4 0 0 0 0 vi vp vdd 0 cp
* VCTRL ramps slowly through the range: a DC sweep of this pump lost its operating point at some
* points, where a transient carries the solution along. Charging the held nodes takes about 0.5 nA.
vsweep vctrl 0 pwl(0 {vlow} {tramp} {vhigh})
vvi vi vctrl 0
vvp vp vctrl 0

.control
* i(vvi) > 0 is current that the pump pushes into VI
set wr_singlescale
set wr_vecnames
let step = tramp/100
foreach mode 1 0
  alter vmode dc=$mode*$&vddc
  foreach code 0 16 31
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
    * DN alone: the servo sets the UP sinks equal to a DN unit at VI, so the model takes UP from DN
    alter vdn dc=$&vddc
    alter vdnb dc=0
    tran $&step $&tramp 0 $&step
    wrdata model_pump_dn_m{$mode}_c{$code}.dat v(vctrl) i(vvi) i(vvp)
    alter vdn dc=0
    alter vdnb dc=$&vddc
  end
end
echo "model_pump done"
.endc
.end
