.subckt pmerge A B OUT VDD VSS
* OR
Bout OUT VSS V = vdd*(1-0.25*(1-tanh((V(A)-0.5*vdd)/20m))*(1-tanh((V(B)-0.5*vdd)/20m)))
.ends pmerge
