.subckt bias VCTRL EN VBP VBN IREF VDD VSS
* REPLICA
* VBP follows VCTRL; disabled, VBP goes to VDD and VBN to VSS.
Bvbp VBP VSS V = V(EN) > 0.5*vdd ? V(VCTRL) : vdd
* VBN rises as VCTRL falls: 0.40 V at VCTRL 0.32 V
Bvbn VBN VSS V = V(EN) > 0.5*vdd ? min(max(0.40 + 0.5*(0.32-V(VCTRL)), 0.2), vdd) : 0

* REFERENCE CURRENT
* square law of the PMOS overdrive (threshold 0.20 V): 15 uA at VCTRL 0.32 V
Biref IREF VSS I = V(EN) > 0.5*vdd ? 15u*(max(vdd-V(VCTRL)-0.20, 0)/0.18)**2*min(max(V(IREF)/50m, 0), 1) : 0
.ends bias
