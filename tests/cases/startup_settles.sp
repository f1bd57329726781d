* our own stand-in for hohga_core: Q2 and Q1 biased by resistors from VDD, so they follow the
* supply at once and settle long before either reading
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rb2 VDD nb2 1.5meg
rc2 VDD nc2 1k
xq2 nc2 nb2 VSS VSS npn13G2 Nx=1
rb1 VDD nb1 1.5meg
rc1 VDD nc1 1k
xq1 nc1 nb1 ne1 VSS npn13G2 Nx=1
re1 ne1 VSS 1k
rb VDD IBIAS 10k
.ends
.nodeset v(xdut.nb2)=0.75 v(xdut.nb1)=0.9 v(xdut.ne1)=0.1 v(xdut.nc2)=2.5 v(xdut.nc1)=3.0
