.subckt bias VCTRL EN VBP VBN VDD VSS
* REPLICA
* VBP follows VCTRL; disabled, VBP goes to VDD and VBN to VSS.
Bvbp VBP VSS V = V(EN) > 0.5*vdd ? V(VCTRL) : vdd
* VBN rises as VCTRL falls: 0.40 V at VCTRL 0.32 V
Bvbn VBN VSS V = V(EN) > 0.5*vdd ? min(max(0.40 + 0.5*(0.32-V(VCTRL)), 0.2), vdd) : 0
.ends bias
