.subckt pgen IN EN OUT VDD VSS
* INPUT
Bin edge 0 V = 0.5*(1+tanh((V(IN)-0.5*vdd)/20m))

* FEEDBACK DELAY
* tau 79.3 ps: the pulse ends 55 ps after the rising edge
Rdelay edge late 1k
Cdelay late 0 79.3f

* PULSE
Bout OUT VSS V = V(EN) > 0.5*vdd ? vdd*V(edge)*0.5*(1-tanh((V(late)-0.5)/0.05)) : 0
.ends pgen
