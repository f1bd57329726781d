* our own test input: the single npn13G2 of oppoint_single.sp inside a subcircuit
.subckt wrapped c b
xq1 c b 0 0 npn13G2 Nx=1
.ends wrapped
vc c 0 dc 1.0
vb b 0 dc 0.86 ac 1
xw c b wrapped
