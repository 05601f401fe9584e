.subckt top CLK CLKB EN MODE_DE BAND0 BAND1 BAND2 DIVM0 DIVM1 DIVS
+ ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4 PRESET PSEL0 PSEL1 PSEL2 CKEN
+ CLKOUT DIVPRE PHOK VDD VSS

* REFERENCE PATH
xced_r CLK CLKB ckr VDD VSS ced
xced_f CLKB CLK ckf VDD VSS ced
xpgen_r ckr VDD pr VDD VSS pgen
xpgen_f ckf MODE_DE pf VDD VSS pgen
xpmerge pr pf refp VDD VSS pmerge

* DIVIDER PATH
xdivinv div divb VDD VSS inverter
xced_d div divb ckd VDD VSS ced
xpgen_d ckd VDD pd VDD VSS pgen
xpmerge_d pd VSS divp VDD VSS pmerge

* DETECTOR AND PUMPS
xpfd refp divp up upb dn dnb PHOK VDD VSS pfd
xcp up upb dn dnb MODE_DE ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4
+ PRESET PSEL0 PSEL1 PSEL2 vi vp VDD VSS cp
xlpf vi vp vctrl VDD VSS lpf

* OSCILLATOR
xbias vctrl EN vbp vbn VDD VSS bias
xring vbp vbn BAND0 BAND1 BAND2 outp outm VDD VSS ring

* DIVIDER
xd2s_div outp outm ckdiv VDD VSS d2s
xpresc ckdiv mc ckp VDD VSS presc23
xswallow ckp DIVM0 DIVM1 DIVS DIVPRE mc VDD VSS swallow
xmodeinv MODE_DE fallback VDD VSS inverter
xtoggle DIVPRE fallback div VDD VSS toggle

* OUTPUT
xd2s_out outp outm ckout VDD VSS d2s
xoutbuf ckout CKEN CLKOUT VDD VSS outbuf
.ends top
