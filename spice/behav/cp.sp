.subckt cp UP UPB DN DNB IREF ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4
+ PRESET PSEL0 PSEL1 VI VP VDD VSS
.func bit(v) {v > 0.5*vdd ? 1 : 0}
.func room(x) {min(max(x/50m, 0), 1)}

* REFERENCE
* square-law diode for the diode-connected PMOS: 15 uA at 0.38 V, threshold 0.20 V
.func diode(x) {15u*(max(x-0.20, 0)/0.18)**2 + 1n*x}
Bdiode VDD IREF I = diode(V(VDD,IREF))
* Iref in uA, so that the solver resolves it
Breference reference 0 V = 1e6*diode(V(VDD,IREF))

* CODES
* code pins are read as levels, 0 or VDD
Bintegral_code integral_code 0 V = (V(ICPI0) + 2*V(ICPI1) + 4*V(ICPI2) + 8*V(ICPI3) + 16*V(ICPI4))/vdd
Bproportional_code proportional_code 0 V = (V(ICPP0) + 2*V(ICPP1) + 4*V(ICPP2) + 8*V(ICPP3) + 16*V(ICPP4))/vdd

* PUMP CURRENTS
* code*Iref/8 plus a 1 uA floor, in uA
Bintegral_ua integral_ua 0 V = V(reference)*V(integral_code)/8 + 1
Bproportional_ua proportional_ua 0 V = V(reference)*V(proportional_code)/8 + 1

* SWITCHES
Bup up_on 0 V = 0.5*(1+tanh(V(UP,UPB)/40m))
Bdn dn_on 0 V = 0.5*(1+tanh(V(DN,DNB)/40m))
Bpreset preset_on 0 V = min(max(0.5+(V(PRESET)-0.5*vdd)/0.2, 0), 1)

* PRESET TAP
* 00 low 0.22 V, 01 middle 0.32 V, 10 and 11 high 0.42 V at 0.70 V
Btap tap 0 V = vdd*(bit(V(PSEL1)) ? 0.6 : (bit(V(PSEL0)) ? 0.4571 : 0.3143))

* PUMPS
* DN pushes up, UP pulls down, each fading within 50 mV of a rail.
* The tap drives through 2k while PRESET holds the pumps off.
Bintegral VSS VI I = (1-V(preset_on))*V(integral_ua)*1u*(V(dn_on)*room(vdd-V(VI)) - V(up_on)*room(V(VI)))
+ + V(preset_on)*(V(tap)-V(VI))/2k
Bproportional VSS VP I = (1-V(preset_on))*V(proportional_ua)*1u*(V(dn_on)*room(vdd-V(VP)) - V(up_on)*room(V(VP)))
+ + V(preset_on)*(V(tap)-V(VP))/2k
.ends cp
