* pump_preset: C1 driven by the preset amplifier from one level to another
.param start=0 target=7
.csparam vddc={vdd}
* a 10 Gohm shunt on every node keeps the Newton matrix regular, 30 pA at 0.3 V; the operating
* point in preset failed at tt with 1 Tohm, and at ff_cold without a first plain Newton try
.option rshunt=1e10

* SUPPLIES AND CONTROLS
* PRESET is high from the start, so the operating point is the start level; PSEL moves at 10 ns
vdd vdd 0 {vdd}
vhigh chigh 0 {vdd}
vpreset preset 0 {vdd}
vpsel0 psel0 0 pwl(0 {vdd*(start - 2*floor(start/2))} 10n {vdd*(start - 2*floor(start/2))} 10.02n {vdd*(target - 2*floor(target/2))})
vpsel1 psel1 0 pwl(0 {vdd*(floor(start/2) - 2*floor(start/4))} 10n {vdd*(floor(start/2) - 2*floor(start/4))} 10.02n {vdd*(floor(target/2) - 2*floor(target/4))})
vpsel2 psel2 0 pwl(0 {vdd*floor(start/4)} 10n {vdd*floor(start/4)} 10.02n {vdd*floor(target/4)})

* PUMPS AT CODE 16, DETECTOR IDLE, INTO THE FILTER
xcp 0 chigh 0 chigh chigh 0 0 0 0 chigh 0 0 0 0 chigh preset psel0 psel1 psel2 vi vp vdd 0 cp
xlpf vi vp vctrl vdd 0 lpf

.option method=trap
.tran 0.1n 410n 0 0.5n

.control
* settled: VDD - VI stays within 1 mV of its value at 410 ns
run
let level = v(vdd) - v(vi)
meas tran level_start find level at=9n
meas tran level_end find level at=410n
let outside = time * (abs(level - level_end) gt 0.001)
let settle = vecmax(outside) - 10n
echo "settle = $&settle"
.endc
.end
