.subckt d2s INP INM OUT VDD VSS
* DECISION
Bdecide decision 0 V = 0.5*(1+tanh(V(INP,INM)/20m))

* DELAY
* tau 21.6 ps: 15 ps to half swing
Rdelay decision late 1k
Cdelay late 0 21.6f

* CMOS OUTPUT
Bout OUT VSS V = vdd*0.5*(1+tanh((V(late)-0.5)/0.08))
.ends d2s
