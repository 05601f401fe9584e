.subckt cp UP UPB DN DNB MODE_DE ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4
+ PRESET PSEL0 PSEL1 PSEL2 VI VP VDD VSS
.func bit(v) {v > 0.5*vdd ? 1 : 0}
.func room(x) {min(max(x/50m, 0), 1)}

* LSB
* V/R on the filter's resistor type, so Ip * R does not move with the corner: 0.40 uA at rscale 1,
* the integral pump's a quarter in fallback (uA)
Bprop_lsb prop_lsb 0 V = 0.40/rscale
Bint_lsb int_lsb 0 V = 0.40/rscale*(bit(V(MODE_DE)) ? 1 : 0.25)

* CODES
* code pins are read as levels, 0 or VDD
Bintegral_code integral_code 0 V = (V(ICPI0) + 2*V(ICPI1) + 4*V(ICPI2) + 8*V(ICPI3) + 16*V(ICPI4))/vdd
Bproportional_code proportional_code 0 V = (V(ICPP0) + 2*V(ICPP1) + 4*V(ICPP2) + 8*V(ICPP3) + 16*V(ICPP4))/vdd

* PUMP CURRENTS
* code*LSB plus a 0.04 uA floor, in uA
Bintegral_ua integral_ua 0 V = V(int_lsb)*V(integral_code) + 0.04
Bproportional_ua proportional_ua 0 V = V(prop_lsb)*V(proportional_code) + 0.04

* SWITCHES
Bup up_on 0 V = 0.5*(1+tanh(V(UP,UPB)/40m))
Bdn dn_on 0 V = 0.5*(1+tanh(V(DN,DNB)/40m))
Bpreset preset_on 0 V = min(max(0.5+(V(PRESET)-0.5*vdd)/0.2, 0), 1)

* PRESET LEVEL
* VDD - VCTRL of 0.345 to 0.545 V in eight steps, PSEL 0 slowest
Bpsel psel 0 V = bit(V(PSEL0)) + 2*bit(V(PSEL1)) + 4*bit(V(PSEL2))
Btap tap 0 V = vdd - 0.345 - 0.2*V(psel)/7

* PUMPS
* DN pushes up, UP pulls down, each fading within 50 mV of a rail.
* The tap drives through 2k while PRESET holds the pumps off.
Bintegral VSS VI I = (1-V(preset_on))*V(integral_ua)*1u*(V(dn_on)*room(vdd-V(VI)) - V(up_on)*room(V(VI)))
+ + V(preset_on)*(V(tap)-V(VI))/2k
Bproportional VSS VP I = (1-V(preset_on))*V(proportional_ua)*1u*(V(dn_on)*room(vdd-V(VP)) - V(up_on)*room(V(VP)))
+ + V(preset_on)*(V(tap)-V(VP))/2k
.ends cp
