.subckt oscdiv VBP DIVPRE VDD VSS
* OSCILLATOR AND DIVIDER
* The ring's frequency over N against VBP, oscdiv_hz from the table that the loop bench fits to
* the oscillator bench at its corner, is integrated into cycles (1 V a cycle), and DIVPRE is a
* smooth square wave of them, 15 ps from 20 to 80% at 500 MHz. The settling run never resolves
* the ring's own 4 GHz edges.
* It is analog throughout: with an XSPICE oscillator ngspice cut trtol to 1 for the whole deck.
Gcycles VSS cycles cur='1e-12*oscdiv_hz(v(VBP,VSS))'
Ccycles cycles VSS 1p ic=0
Bout DIVPRE VSS v='v(VDD,VSS)/2*(1+tanh(30*sin(2*pi*v(cycles,VSS))))'
.ends oscdiv
