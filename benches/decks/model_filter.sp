* model_filter: impedance of the loop filter at VP, driven at VP and at VI
* Each node is held near mid-range through 1 Gohm, which sits below 10 Hz with C1.
.param vbias=0.32

vdd vdd 0 {vdd}
vbias bias 0 {vbias}
rbiasi bias vi 1g
rbiasp bias vp 1g
iinp 0 vp dc 0 ac 1
iini 0 vi dc 0 ac 0
xlpf vi vp vctrl vdd 0 lpf

.control
set wr_singlescale
ac dec 10 10k 1g
wrdata model_filter_vp.dat real(v(vp)) imag(v(vp))
alter iinp ac=0
alter iini ac=1
ac dec 10 10k 1g
wrdata model_filter_vi.dat real(v(vp)) imag(v(vp))
echo "model_filter done"
.endc
.end
