* our own test input: a netlist that ngspice cannot read
xq1 c b 0 0 npn13G2 Nx=
vc c 0 dc one volt
