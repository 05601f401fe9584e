* pump_seeds: the four pump currents and the idle dummy and replica nodes at the 4 GHz codes of both modes
.param vctrl=0.25 de_icpi=16 de_icpp=16 fb_icpi=16 fb_icpp=16
.csparam vddc={vdd}
.csparam de_icpi={de_icpi}
.csparam de_icpp={de_icpp}
.csparam fb_icpi={fb_icpi}
.csparam fb_icpp={fb_icpp}
* 10 Gohm on every node keeps the Newton matrix regular; the bench tries 1 and 100 Gohm after a failure
.option rshunt=1e10 noopiter

* SUPPLY
vdd vdd 0 {vdd}

* DETECTOR LEVELS, CODES AND MODE
* Each state is one operating point with static levels: idle (UP and DN low), DN alone, UP alone.
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vmode mode 0 {vdd}
vi0 ci0 0 0
vi1 ci1 0 0
vi2 ci2 0 0
vi3 ci3 0 0
vi4 ci4 0 0
vp0 cp0 0 0
vp1 cp1 0 0
vp2 cp2 0 0
vp3 cp3 0 0
vp4 cp4 0 0

* PUMPS, OUTPUTS HELD AT VCTRL
xcp up upb dn dnb mode ci0 ci1 ci2 ci3 ci4 cp0 cp1 cp2 cp3 cp4 0 0 0 0 vi vp vdd 0 cp
vvi vctrl vi 0
vvp vctrl vp 0
vhold vctrl 0 {vctrl}

.control
* -i(vvi) and -i(vvp) are the currents pushed into VI and VP
foreach mode 1 0
  alter vmode dc=$mode*$&vddc
  let ci = $mode*de_icpi + (1 - $mode)*fb_icpi
  let cq = $mode*de_icpp + (1 - $mode)*fb_icpp
  alter vi0 dc=(ci - 2*floor(ci/2))*$&vddc
  alter vi1 dc=(floor(ci/2) - 2*floor(ci/4))*$&vddc
  alter vi2 dc=(floor(ci/4) - 2*floor(ci/8))*$&vddc
  alter vi3 dc=(floor(ci/8) - 2*floor(ci/16))*$&vddc
  alter vi4 dc=(floor(ci/16) - 2*floor(ci/32))*$&vddc
  alter vp0 dc=(cq - 2*floor(cq/2))*$&vddc
  alter vp1 dc=(floor(cq/2) - 2*floor(cq/4))*$&vddc
  alter vp2 dc=(floor(cq/4) - 2*floor(cq/8))*$&vddc
  alter vp3 dc=(floor(cq/8) - 2*floor(cq/16))*$&vddc
  alter vp4 dc=(floor(cq/16) - 2*floor(cq/32))*$&vddc
  * states 0, 1 and 2: idle, DN alone, UP alone
  foreach state 0 1 2
    let dn = $state eq 1
    let up = $state eq 2
    alter vup dc=up*$&vddc
    alter vupb dc=(1 - up)*$&vddc
    alter vdn dc=dn*$&vddc
    alter vdnb dc=(1 - dn)*$&vddc
    op
    let into_vi = -i(vvi)
    let into_vp = -i(vvp)
    echo "seeds_m{$mode}_{$state} = $&into_vi $&into_vp $&v(xcp.dummy_i) $&v(xcp.dummy_p) $&v(xcp.rep_i) $&v(xcp.rep_p)"
    destroy all
  end
end
echo "pump_seeds done"
.endc
.end
