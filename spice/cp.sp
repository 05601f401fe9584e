.subckt cp UP UPB DN DNB MODE_DE ICPI0 ICPI1 ICPI2 ICPI3 ICPI4 ICPP0 ICPP1 ICPP2 ICPP3 ICPP4
+ PRESET PSEL0 PSEL1 PSEL2 VI VP VDD VSS

* REFERENCE
* (VDD - VGS)/R on a resistor of the filter's type: 6.4 uA into each 16-fin diode at tt, 0.4 uA a fin
Rref VDD nref {67.6k*rscale}
Nnref nref nref VSS VSS nmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ 0.4 uA/fin, VGS 0.27 V, close to the UP sinks' VDS
Nncopy pref nref VSS VSS nmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppref pref pref VDD VDD pmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ 1 fin an LSB, as the DN sources
* Npptrim widens the diode by about 2.5%, which brings DN to UP at mid VCTRL (was +2.6%)
Npptrim pref pref VDD VDD pmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* INTEGRAL REFERENCE
* In fallback 48 more fins join the diode, so an integral LSB is a quarter
Rrefi VDD nrefi {67.6k*rscale}
Nnrefi nrefi nrefi VSS VSS nmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnrefw nrefw nrefi VSS VSS nmos_lvt l=80n nfin=48 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnmodeb modeb MODE_DE VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npmodeb modeb MODE_DE VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnwide nrefi modeb nrefw VSS nmos_lvt l=20n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)} $ 4 fins: under 5 mV at 4.8 uA
Nncopyi prefi nrefi VSS VSS nmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Npprefi prefi prefi VDD VDD pmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Npptrimi prefi prefi VDD VDD pmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PRESET: SOURCES OFF
* gates of every source go to its rail, so no node floats between off devices
Nnpresetb presetb PRESET VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppresetb presetb PRESET VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnkill nref PRESET VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ sinks Rref's current in preset
Npkill pref presetb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnkilli nrefi PRESET VSS VSS nmos_lvt l=20n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npkilli prefi presetb VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* FLOOR BIAS
* about 1 uA from its own resistor, so each pump still moves VI and VP at code 0
Rfloor VDD nfloor {380k*rscale}
Nnfloor nfloor nfloor VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)} $ long L: 0.93 uA at VGS 0.35 V
Nnfcopy pfloor nfloor VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npfloor pfloor pfloor VDD VDD pmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* CODE INVERTERS
Nnicpi0b icpi0b ICPI0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi0b icpi0b ICPI0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi1b icpi1b ICPI1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi1b icpi1b ICPI1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi2b icpi2b ICPI2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi2b icpi2b ICPI2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi3b icpi3b ICPI3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi3b icpi3b ICPI3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpi4b icpi4b ICPI4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpi4b icpi4b ICPI4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp0b icpp0b ICPP0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp0b icpp0b ICPP0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp1b icpp1b ICPP1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp1b icpp1b ICPP1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp2b icpp2b ICPP2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp2b icpp2b ICPP2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp3b icpp3b ICPP3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp3b icpp3b ICPP3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnicpp4b icpp4b ICPP4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npicpp4b icpp4b ICPP4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* INTEGRAL PUMP: UP SINKS
* binary sources, 1 fin an LSB against the 16-fin diode; a code bit switches the gate, not the drain, to keep headroom.
* 0.4 uA an LSB puts the codes near 16 for the ring's 20 GHz/V
Nnis0 nsi ngi0 VSS VSS nmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig0 ngi0 ICPI0 nrefi VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio0 ngi0 icpi0b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnis1 nsi ngi1 VSS VSS nmos_lvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig1 ngi1 ICPI1 nrefi VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio1 ngi1 icpi1b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnis2 nsi ngi2 VSS VSS nmos_lvt l=80n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig2 ngi2 ICPI2 nrefi VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio2 ngi2 icpi2b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnis3 nsi ngi3 VSS VSS nmos_lvt l=80n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig3 ngi3 ICPI3 nrefi VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio3 ngi3 icpi3b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnis4 nsi ngi4 VSS VSS nmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnig4 ngi4 ICPI4 nrefi VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnio4 ngi4 icpi4b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnifloor nsi nfloor VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* INTEGRAL PUMP: DN SOURCES
* 1 fin an LSB, as the UP sinks
Npis0 psi pgi0 VDD VDD pmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npig0 pgi0 icpi0b prefi VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio0 pgi0 ICPI0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npis1 psi pgi1 VDD VDD pmos_lvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npig1 pgi1 icpi1b prefi VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio1 pgi1 ICPI1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npis2 psi pgi2 VDD VDD pmos_lvt l=80n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Npig2 pgi2 icpi2b prefi VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio2 pgi2 ICPI2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npis3 psi pgi3 VDD VDD pmos_lvt l=80n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Npig3 pgi3 icpi3b prefi VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio3 pgi3 ICPI3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npis4 psi pgi4 VDD VDD pmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Npig4 pgi4 icpi4b prefi VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npio4 pgi4 ICPI4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npifloor psi pfloor VDD VDD pmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* INTEGRAL PUMP: STEERING
* the idle side goes to the dummy node, held at VCTRL, so the sources never collapse
Nniup VI UP nsi VSS nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ 470 ohm: 28 mV at code 31, 8 mV at code 8
Nnidum dummy UPB nsi VSS nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Npidn VI DNB psi VDD pmos_slvt l=20n nfin=24 delvtrand={mm*agauss(0,vt_sigma,1)} $ VSG is only VCTRL, so 1.5x the NMOS fins: 37 mV at code 31
Npidum dummy DN psi VDD pmos_slvt l=20n nfin=24 delvtrand={mm*agauss(0,vt_sigma,1)}

* PROPORTIONAL PUMP: UP SINKS
Nnps0 nsp ngp0 VSS VSS nmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg0 ngp0 ICPP0 nref VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo0 ngp0 icpp0b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnps1 nsp ngp1 VSS VSS nmos_lvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg1 ngp1 ICPP1 nref VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo1 ngp1 icpp1b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnps2 nsp ngp2 VSS VSS nmos_lvt l=80n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg2 ngp2 ICPP2 nref VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo2 ngp2 icpp2b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnps3 nsp ngp3 VSS VSS nmos_lvt l=80n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg3 ngp3 ICPP3 nref VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo3 ngp3 icpp3b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnps4 nsp ngp4 VSS VSS nmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpg4 ngp4 ICPP4 nref VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpo4 ngp4 icpp4b VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpfloor nsp nfloor VSS VSS nmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PROPORTIONAL PUMP: DN SOURCES
Npps0 psp pgp0 VDD VDD pmos_lvt l=80n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppg0 pgp0 icpp0b pref VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo0 pgp0 ICPP0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npps1 psp pgp1 VDD VDD pmos_lvt l=80n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppg1 pgp1 icpp1b pref VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo1 pgp1 ICPP1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npps2 psp pgp2 VDD VDD pmos_lvt l=80n nfin=4 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppg2 pgp2 icpp2b pref VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo2 pgp2 ICPP2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npps3 psp pgp3 VDD VDD pmos_lvt l=80n nfin=8 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppg3 pgp3 icpp3b pref VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo3 pgp3 ICPP3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npps4 psp pgp4 VDD VDD pmos_lvt l=80n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppg4 pgp4 icpp4b pref VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppo4 pgp4 ICPP4 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppfloor psp pfloor VDD VDD pmos_lvt l=200n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PROPORTIONAL PUMP: STEERING
Nnpup VP UP nsp VSS nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpdum dummy UPB nsp VSS nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppdn VP DNB psp VDD pmos_slvt l=20n nfin=24 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppdum dummy DN psp VDD pmos_slvt l=20n nfin=24 delvtrand={mm*agauss(0,vt_sigma,1)}

* BUFFER BIAS
* its own resistor, so preset works before the ring starts
Rbuffer VDD nbuf {75k*rscale}
Nnbuf nbuf nbuf VSS VSS nmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ 5 uA, 2.5 uA/fin, gm/ID about 15 (tables/gmid_nmos_lvt_l40n.csv)
Nnbcopy pbuf nbuf VSS VSS nmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Npbuf pbuf pbuf VDD VDD pmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
* strong tails only in preset
Nnbpass nbig PRESET nbuf VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnbpull nbig presetb VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npbpass pbig presetb pbuf VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npbpull pbig PRESET VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* BUFFER: N INPUT HALF
* Two complementary 5T halves share one output, so the input spans 0.1-0.55 V. Unpreset, the
* buffer holds the dummy node at VP; in preset it follows the tap and drives VI and VP.
Nnntail ntail nbuf VSS VSS nmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)} $ 5 uA always
Nnnbig ntail nbig VSS VSS nmos_lvt l=40n nfin=64 delvtrand={mm*agauss(0,vt_sigma,1)} $ 160 uA in preset: 12 pF from a rail in 60 ns at tt
Nnnin nmir bufin ntail VSS nmos_slvt l=40n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ slvt for input range down to 0.3 V with the strong tail
Nnnfb dummy dummy ntail VSS nmos_slvt l=40n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Npnmir nmir nmir VDD VDD pmos_slvt l=40n nfin=64 delvtrand={mm*agauss(0,vt_sigma,1)} $ low VSG so each half's mirror stays saturated over 0.22-0.42 V: preset error 2.6 mV, was 15 mV with 8 lvt fins
Npnout dummy nmir VDD VDD pmos_slvt l=40n nfin=64 delvtrand={mm*agauss(0,vt_sigma,1)}

* BUFFER: P INPUT HALF
Nppptail ptail pbuf VDD VDD pmos_lvt l=40n nfin=2 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppbig ptail pbig VDD VDD pmos_lvt l=40n nfin=64 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppin pmir bufin ptail VDD pmos_slvt l=40n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppfb dummy dummy ptail VDD pmos_slvt l=40n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpmir pmir pmir VSS VSS nmos_slvt l=40n nfin=64 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpout dummy pmir VSS VSS nmos_slvt l=40n nfin=64 delvtrand={mm*agauss(0,vt_sigma,1)}

* DUMMY DECOUPLING
* holds the dummy node while only one side is steered out (1.6 fC a 50 ps pulse at code 8)
Cdummy dummy VSS {100f*cscale}

* TAP LADDER
* tap k = vdd * (resistance below) / 700k, which is VDD - VCTRL of 0.355 to 0.515 V at tt
Rtapt VDD tap0 {355k*rscale}
Rtap0 tap0 tap1 {23k*rscale}
Rtap1 tap1 tap2 {23k*rscale}
Rtap2 tap2 tap3 {23k*rscale}
Rtap3 tap3 tap4 {22k*rscale}
Rtap4 tap4 tap5 {23k*rscale}
Rtap5 tap5 tap6 {23k*rscale}
Rtap6 tap6 tap7 {23k*rscale}
Rtap7 tap7 VSS {185k*rscale}

* TAP SELECT
* three levels of transmission gates, PSEL0 first
Nnpsel0b psel0b PSEL0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppsel0b psel0b PSEL0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpsel1b psel1b PSEL1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppsel1b psel1b PSEL1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnpsel2b psel2b PSEL2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nppsel2b psel2b PSEL2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa0 sela0 psel0b tap0 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa0 sela0 PSEL0 tap0 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa1 sela0 PSEL0 tap1 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa1 sela0 psel0b tap1 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa2 sela1 psel0b tap2 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa2 sela1 PSEL0 tap2 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa3 sela1 PSEL0 tap3 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa3 sela1 psel0b tap3 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa4 sela2 psel0b tap4 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa4 sela2 PSEL0 tap4 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa5 sela2 PSEL0 tap5 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa5 sela2 psel0b tap5 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa6 sela3 psel0b tap6 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa6 sela3 PSEL0 tap6 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsa7 sela3 PSEL0 tap7 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsa7 sela3 psel0b tap7 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsb0 selb0 psel1b sela0 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsb0 selb0 PSEL1 sela0 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsb1 selb0 PSEL1 sela1 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsb1 selb0 psel1b sela1 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsb2 selb1 psel1b sela2 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsb2 selb1 PSEL1 sela2 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsb3 selb1 PSEL1 sela3 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsb3 selb1 psel1b sela3 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsc0 tap psel2b selb0 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsc0 tap PSEL2 selb0 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnsc1 tap PSEL2 selb1 VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npsc1 tap psel2b selb1 VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* BUFFER INPUT: VP, OR THE TAP IN PRESET
Nninvp bufin presetb VP VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npinvp bufin PRESET VP VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnintap bufin PRESET tap VSS nmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npintap bufin presetb tap VDD pmos_lvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* PRESET OUTPUT SWITCHES
Nnoutvi VI PRESET dummy VSS nmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)} $ 330-380 ohm over the taps at tt, 4 ns with C1
Npoutvi VI presetb dummy VDD pmos_slvt l=20n nfin=16 delvtrand={mm*agauss(0,vt_sigma,1)}
Nnoutvp VP PRESET dummy VSS nmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}
Npoutvp VP presetb dummy VDD pmos_slvt l=20n nfin=1 delvtrand={mm*agauss(0,vt_sigma,1)}

* WIRE LOADS
Cw1 nref VSS {cwire}
Cw2 pref VSS {cwire}
Cw3 presetb VSS {cwire}
Cw4 nfloor VSS {cwire}
Cw5 pfloor VSS {cwire}
Cw6 icpi0b VSS {cwire}
Cw7 icpi1b VSS {cwire}
Cw8 icpi2b VSS {cwire}
Cw9 icpi3b VSS {cwire}
Cw10 icpi4b VSS {cwire}
Cw11 icpp0b VSS {cwire}
Cw12 icpp1b VSS {cwire}
Cw13 icpp2b VSS {cwire}
Cw14 icpp3b VSS {cwire}
Cw15 icpp4b VSS {cwire}
Cw16 nsi VSS {cwire}
Cw17 ngi0 VSS {cwire}
Cw18 ngi1 VSS {cwire}
Cw19 ngi2 VSS {cwire}
Cw20 ngi3 VSS {cwire}
Cw21 ngi4 VSS {cwire}
Cw22 psi VSS {cwire}
Cw23 pgi0 VSS {cwire}
Cw24 pgi1 VSS {cwire}
Cw25 pgi2 VSS {cwire}
Cw26 pgi3 VSS {cwire}
Cw27 pgi4 VSS {cwire}
Cw28 VI VSS {cwire}
Cw29 dummy VSS {cwire}
Cw30 nsp VSS {cwire}
Cw31 ngp0 VSS {cwire}
Cw32 ngp1 VSS {cwire}
Cw33 ngp2 VSS {cwire}
Cw34 ngp3 VSS {cwire}
Cw35 ngp4 VSS {cwire}
Cw36 psp VSS {cwire}
Cw37 pgp0 VSS {cwire}
Cw38 pgp1 VSS {cwire}
Cw39 pgp2 VSS {cwire}
Cw40 pgp3 VSS {cwire}
Cw41 pgp4 VSS {cwire}
Cw42 VP VSS {cwire}
Cw43 nbuf VSS {cwire}
Cw44 pbuf VSS {cwire}
Cw45 nbig VSS {cwire}
Cw46 pbig VSS {cwire}
Cw47 ntail VSS {cwire}
Cw48 nmir VSS {cwire}
Cw49 bufin VSS {cwire}
Cw50 ptail VSS {cwire}
Cw51 pmir VSS {cwire}
Cw52 nrefi VSS {cwire}
Cw53 prefi VSS {cwire}
Cw54 nrefw VSS {cwire}
Cw55 modeb VSS {cwire}
Cw56 tap0 VSS {cwire}
Cw57 tap1 VSS {cwire}
Cw58 tap2 VSS {cwire}
Cw59 tap3 VSS {cwire}
Cw60 tap4 VSS {cwire}
Cw61 tap5 VSS {cwire}
Cw62 tap6 VSS {cwire}
Cw63 tap7 VSS {cwire}
Cw64 psel0b VSS {cwire}
Cw65 psel1b VSS {cwire}
Cw66 psel2b VSS {cwire}
Cw67 sela0 VSS {cwire}
Cw68 sela1 VSS {cwire}
Cw69 sela2 VSS {cwire}
Cw70 sela3 VSS {cwire}
Cw71 selb0 VSS {cwire}
Cw72 selb1 VSS {cwire}
Cw73 tap VSS {cwire}
.ends cp
