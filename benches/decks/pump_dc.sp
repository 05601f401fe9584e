* pump_dc: DN current of both pumps into VI and VP at every code, both modes, at the middle of the usable range
.param vmid=0.265
.csparam vddc={vdd}
* a 10 Gohm shunt on every node keeps the Newton matrix regular (with 1 Tohm a fallback operating
* point failed at ff_cold); 30 pA at 0.3 V, under 0.2% of the smallest floor
.option rshunt=1e10 noopiter

* SUPPLIES
vdd vdd 0 {vdd}

* DN HELD, UP IDLE
* The idle UP sinks run into the dummy node, which its follower holds at VI; the DN current is
* the pump's current, since the servo balances UP to it. Sources drive the switch gates, since
* the operating point failed at tt in the drivers' inner node, and in DC they only pass the levels.
vsup up 0 0
vsupb upb 0 {vdd}
vsdn dn 0 {vdd}
vsdnb dnb 0 0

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
