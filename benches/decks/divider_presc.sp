* prescaler at one input frequency: ring-like source, d2s, presc23 with MC held, swallow's clock input as its load
* benches/divider.py puts the corner header, cells and .param freq vlo rsource mode tstop tmax
* ahead of this text

* RING-LIKE SOURCE
.param vmid={(vdd+vlo)/2} amplitude={(vdd-vlo)/2}
Vringp ringp 0 sin({vmid} {amplitude} {freq} 0 0 0)
Vringm ringm 0 sin({vmid} {amplitude} {freq} 0 0 180)
Rringp ringp outp {rsource*rscale}
Rringm ringm outm {rsource*rscale}

* SUPPLY AND MODE
Vdd vdd 0 {vdd}
Vmode smode 0 {mode*vdd}
Rmode smode mc 1k

* CHAIN
xd2s outp outm ckdiv vdd 0 d2s
xpresc ckdiv mc ckp vdd 0 presc23
Nload_n ckb ckp 0 0 nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nload_p ckb ckp vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Cw1 outp 0 {cwire_layout}
Cw2 outm 0 {cwire_layout}
Cw3 ckdiv 0 {cwire_layout}
Cw4 mc 0 {cwire_layout}
Cw5 ckp 0 {cwire_layout}
Cw6 ckb 0 {cwire_layout}

.csparam tstop={tstop}
.csparam tmax={tmax}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran $&tmax $&tstop 0 $&tmax uic
wrdata presc.dat v(outp) v(outm) v(ckp)
.endc
.end
