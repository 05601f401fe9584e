.subckt lpf VI VP VCTRL VDD VSS
* FILTER
C1 VI VDD {50p*cscale}
R1 VI VP {4.77k*rscale}
C2 VP VDD {0.81p*cscale}
Vctrl VCTRL VP 0

* CLAMP
* soft knees at VCTRL 0.115 VDD and 0.593 VDD, 5 mS beyond them
.func knee(x) {5m*ln(1+exp(x/5m))}
Bclamp VP VSS I = 5m*(knee(V(VP)-0.593*vdd) - knee(0.115*vdd-V(VP)))
.ends lpf
