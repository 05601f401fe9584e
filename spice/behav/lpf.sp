.subckt lpf VI VP VCTRL VDD VSS
* FILTER
C1 VI VDD {12p*cscale}
R1 VI VP {12k*rscale}
C2 VP VDD {0.32p*cscale}
Vctrl VCTRL VP 0

* CLAMP
* soft knees at 0.10 V and 0.55 V, 5 mS beyond them
.func knee(x) {5m*ln(1+exp(x/5m))}
Bclamp VP VSS I = 5m*(knee(V(VP)-0.55) - knee(0.10-V(VP)))
.ends lpf
