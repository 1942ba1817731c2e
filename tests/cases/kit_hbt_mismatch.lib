* typed-in extract of an HBT mismatch section, two subcircuits
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+mm_ok=1
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
.ends npn13G2
.subckt npn13G2l c b e bn
.param qarea='agauss(1, 0.2, (mm_ok != 1 ? 0 : 1))'
.ends npn13G2l
