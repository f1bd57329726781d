* our own test input: one npn13G2 at VBE 0.86 V and VCE 1.0 V, its base driven for an AC run
vc c 0 dc 1.0
vb b 0 dc 0.86 ac 1
xq1 c b 0 0 npn13G2 Nx=1
