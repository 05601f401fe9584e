.subckt ced INP INM OUT VDD VSS
* DECISION
Bdecide decision 0 V = 0.5*(1+tanh(V(INP,INM)/10m))

* DELAY
* tau 28.9 ps: 20 ps to half swing, the budgeted delay
Rdelay decision late 1k
Cdelay late 0 28.9f

* CMOS OUTPUT
Bout OUT VSS V = vdd*0.5*(1+tanh((V(late)-0.5)/0.08))
.ends ced
