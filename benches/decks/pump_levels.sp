* pump_levels: VDD - VI at each preset level, held
.csparam vddc={vdd}
* a 10 Gohm shunt on every node keeps the Newton matrix regular, 30 pA at 0.3 V; the operating
* point in preset failed at tt with 1 Tohm, and at ff_cold without a first plain Newton try
.option rshunt=1e10

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vhigh chigh 0 {vdd}
vpsel0 psel0 0 0
vpsel1 psel1 0 0
vpsel2 psel2 0 0

* PUMPS IN PRESET, INTO THE FILTER
xcp 0 chigh 0 chigh chigh 0 0 0 0 chigh 0 0 0 0 chigh chigh psel0 psel1 psel2 vi vp vdd 0 cp
xlpf vi vp vctrl vdd 0 lpf

.control
foreach level 0 1 2 3 4 5 6 7
  let k = $level
  alter vpsel0 dc=(k - 2*floor(k/2))*$&vddc
  alter vpsel1 dc=(floor(k/2) - 2*floor(k/4))*$&vddc
  alter vpsel2 dc=floor(k/4)*$&vddc
  op
  let vsg = v(vdd) - v(vi)
  echo "level_$level = $&vsg"
  destroy all
end
.endc
.end
