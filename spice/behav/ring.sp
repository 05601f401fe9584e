.subckt ring VBP VBN B0 B1 B2 OUTP OUTM VDD VSS
.func bit(v) {v > 0.5*vdd ? 1 : 0}
* TABLE
* Band b's curve sits at b + VBP on the input of one table, ring_table (GHz), from
* spice/behav/ring_table.sp or a fitted copy included beside this file.
Bcontrol control 0 V = V(VBP) + bit(V(B0)) + 2*bit(V(B1)) + 4*bit(V(B2))
Atable control ghz ring_table

* RESONATOR
* x' = -w y, y' = w x with w = 2 pi f, on 1 pF each; the (1 - x^2 - y^2) terms hold the
* amplitude at 1 with no pull on the phase. The offset, gone 50 ps after t=0, holds the
* operating point at x=-1, y=0 on the circle, so the ring starts at full swing.
Bx 0 x I = 1p*(-6.2832e9*V(ghz)*V(y) + 1e9*(1-V(x)**2-V(y)**2)*V(x))
By 0 y I = 1p*(6.2832e9*V(ghz)*(V(x)+exp(-time/10p)) + 1e9*(1-V(x)**2-V(y)**2)*V(y))
Cx x 0 1p
Cy y 0 1p

* OUTPUTS
* complementary, 10 ps edges, from VDD down to 0.3 V
Boutp OUTP VSS V = 0.3 + (vdd-0.3)*0.5*(1+tanh(V(x)/0.12))
Boutm OUTM VSS V = 0.3 + (vdd-0.3)*0.5*(1-tanh(V(x)/0.12))
.ends ring
