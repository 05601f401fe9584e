.subckt ring VBP VBN B0 B1 B2 OUTP OUTM VDD VSS
* FOUR STAGES, LAST PAIR CROSSED
* Each stage's outputs carry their own wire load inside vcocell.
Xstage1 OUTM OUTP stage1p stage1m VBP VBN B0 B1 B2 VDD VSS vcocell
Xstage2 stage1p stage1m stage2p stage2m VBP VBN B0 B1 B2 VDD VSS vcocell
Xstage3 stage2p stage2m stage3p stage3m VBP VBN B0 B1 B2 VDD VSS vcocell
Xstage4 stage3p stage3m OUTP OUTM VBP VBN B0 B1 B2 VDD VSS vcocell
.ends ring
