.subckt inverter A Y VDD VSS
* DECISION
Bdecide decision 0 V = 0.5*(1-tanh((V(A)-0.5*vdd)/20m))

* DELAY
* tau 7.2 ps: 5 ps to half swing
Rdelay decision late 1k
Cdelay late 0 7.2f

* OUTPUT
Bout Y VSS V = vdd*0.5*(1+tanh((V(late)-0.5)/0.08))
.ends inverter
