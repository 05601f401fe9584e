.subckt vcocell INP INM OUTP OUTM VBP VBN B0 B1 B2 VDD VSS
.func bit(v) {v > 0.5*vdd ? 1 : 0}
* DELAY
* Four cells in a ring run near the band-3 placeholder (4 GHz at VBP 0.32 V, -8 GHz/V,
* clamped at 0.10 and 0.55 V), each band code 1.2 times slower: tau = 1/(5.05 f), set by a
* four-cell ring.
Bfreq ghz 0 V = (4 - 8*(min(max(V(VBP), 0.10), 0.55) - 0.32))*1.2**(3-bit(V(B0))-2*bit(V(B1))-4*bit(V(B2)))
Bdecide decision 0 V = tanh(V(INP,INM)/50m)
* state in -1..1 on 1 fF
Bstate 0 state I = 1f*(V(decision)-V(state))*5.05e9*V(ghz)
Cstate state 0 1f

* OUTPUTS
* complementary, from VDD down to 0.3 V as the ring stand-in
Boutp OUTP VSS V = 0.3 + (vdd-0.3)*0.5*(1+V(state))
Boutm OUTM VSS V = 0.3 + (vdd-0.3)*0.5*(1-V(state))
.ends vcocell
