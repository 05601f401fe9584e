.subckt cp UP UPB DN DNB MODE_DE VI VP VDD VSS
Nnbias nsp ngate VSS VSS nmos_lvt l=80n nfin=4
Nnpup VP UP nsp VSS nmos_slvt l=20n nfin=8 $ a comment with DN in it
Nniup VI UP nsi VSS nmos_slvt
+ l=20n nfin=4
Nnpdum dummy_p UPB nsp VSS nmos_slvt l=20n nfin=8
Nppdn VP DNB psp VDD pmos_slvt l=20n nfin=3
Nppdum dummy_p DN psp VDD pmos_slvt l=20n nfin=6
Cw1 nsp VSS 0.15f
.ends cp
.subckt other UP DN VDD VSS
Nx VDD UP VSS VSS nmos_lvt l=20n nfin=50
.ends other
