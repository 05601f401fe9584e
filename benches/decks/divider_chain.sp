* divider chain: ring-like source, d2s x2, presc23, swallow, toggle, outbuf
* benches/divider.py puts the corner header, cells and .param freq vlo rsource divm0 divm1 divs
* fallback en_on en_off tstop tmax ahead of this text

* RING-LIKE SOURCE
.param vhigh={vdd} vmid={(vdd+vlo)/2} amplitude={(vdd-vlo)/2}
Vringp ringp 0 sin({vmid} {amplitude} {freq} 0 0 0)
Vringm ringm 0 sin({vmid} {amplitude} {freq} 0 0 180)
Rringp ringp outp {rsource*rscale}
Rringm ringm outm {rsource*rscale}

* SUPPLIES
Vlogic vdd 0 {vdd}
Vd2s vdd_d2s 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* CODES AND ENABLES
Vdivm0 sdivm0 0 {divm0*vdd}
Vdivm1 sdivm1 0 {divm1*vdd}
Vdivs sdivs 0 {divs*vdd}
Vfallback sfallback 0 {fallback*vdd}
Rdivm0 sdivm0 divm0 1k
Rdivm1 sdivm1 divm1 1k
Rdivs sdivs divs 1k
Rfallback sfallback fallback 1k
Ven sen 0 pwl(0 0 {en_on} 0 {en_on+83p} {vdd} {en_off} {vdd} {en_off+83p} 0)
Ren sen en 1k

* DIVIDER PATH
xd2s_div outp outm ckdiv vdd_d2s 0 d2s
xpresc ckdiv mc ckp vdd_div 0 presc23
xswallow ckp divm0 divm1 divs divpre mc vdd_div 0 swallow
xtoggle divpre fallback div vdd_div 0 toggle

* OUTPUT PATH
xd2s_out outp outm ckout vdd_d2s 0 d2s
xoutbuf ckout en clkout vdd_buf 0 outbuf
Ctile clkout 0 {10f*cscale}

* LOADS
* DIVPRE: one logic input; DIV: the inverter and comparator input of the detector path
Nlpre_n lpre divpre 0 0 nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nlpre_p lpre divpre vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nldiv_n ldiv div 0 0 nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nldiv_p ldiv div vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}

* WIRES BETWEEN BLOCKS
Cw1 outp 0 {cwire_layout}
Cw2 outm 0 {cwire_layout}
Cw3 ckdiv 0 {cwire_layout}
Cw4 mc 0 {cwire_layout}
Cw5 ckp 0 {cwire_layout}
Cw6 divpre 0 {cwire_layout}
Cw7 div 0 {cwire_layout}
Cw8 ckout 0 {cwire_layout}
Cw9 clkout 0 {cwire_layout}
Cw10 lpre 0 {cwire_layout}
Cw11 ldiv 0 {cwire_layout}

.csparam tstop={tstop}
.csparam tmax={tmax}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran $&tmax $&tstop 0 $&tmax uic
wrdata chain.dat v(outp) v(outm) v(ckdiv) v(ckp) v(mc) v(divpre) v(div) v(ckout) v(clkout) v(en) i(vd2s) i(vdiv) i(vbuf)
.endc
.end
