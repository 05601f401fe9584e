* pump_dc: DN current of both pumps into VI and VP at every code, both modes, at the middle of the usable range
.param vmid=0.265
.csparam vddc={vdd}
* a 1 Tohm shunt on every node keeps the Newton matrix regular; 0.3 pA at 0.3 V
.option rshunt=1e12 noopiter

.subckt pumpdrive in out vdd vss
Nnfirst mid in vss vss nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfirst mid in vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnlast out mid vss vss nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nplast out mid vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw mid vss {cwire}
.ends pumpdrive

* SUPPLIES
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* DN HELD, UP IDLE
* The UP sinks' idle current pulls the dummy node down with nothing to balance it, so the servo
* shuts them off; the DN current is the pump's current, since the servo balances UP to it.
vsup sup 0 0
vsupb supb 0 {vdd}
vsdn sdn 0 {vdd}
vsdnb sdnb 0 0
xup sup up vdrive 0 pumpdrive
xupb supb upb vdrive 0 pumpdrive
xdn sdn dn vdrive 0 pumpdrive
xdnb sdnb dnb vdrive 0 pumpdrive

* CODES AND MODE
vmode mode 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

* PUMPS, OUTPUTS HELD AT VCTRL
xcp up upb dn dnb mode c0 c1 c2 c3 c4 c0 c1 c2 c3 c4 0 0 0 0 vi vp vdd 0 cp
vvi vctrl vi 0
vvp vctrl vp 0
vsweep vctrl 0 {vmid}

.control
* one operating point a code: a DC sweep falls back to gmin stepping at every point here
foreach mode 1 0
  alter vmode dc=$mode*$&vddc
  foreach code CODES
    let c = $code
    alter vc0 dc=(c - 2*floor(c/2))*$&vddc
    alter vc1 dc=(floor(c/2) - 2*floor(c/4))*$&vddc
    alter vc2 dc=(floor(c/4) - 2*floor(c/8))*$&vddc
    alter vc3 dc=(floor(c/8) - 2*floor(c/16))*$&vddc
    alter vc4 dc=(floor(c/16) - 2*floor(c/32))*$&vddc
    foreach level LEVELS
      alter vsweep dc=$level
      op
      let into_vi = -i(vvi)
      let into_vp = -i(vvp)
      echo "i_m{$mode}_c{$code}_v{$level} = $&into_vi $&into_vp"
      destroy all
    end
  end
end
echo "pump_dc done"
.endc
.end
