* our own stand-in for hohga_core: the delta-VBE cell of startup_dead with 5 pF from VDD to its
* base line. The fast ramp pushes about 16 uA through it and starts the cell; the slow ramp,
* 1.6 nA, leaves it dead.
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.subckt hohga_core P VDD VSS IBIAS
xm1 b b VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
xm2 a b VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
xq1 a a VSS VSS npn13G2 Nx=1
xq2 b a e2 VSS npn13G2 Nx=8
r2 e2 VSS 2.7k
ra a VSS 200k
ck VDD a 5p
rb VDD IBIAS 10k
.ends
.nodeset v(xdut.a)=0.75 v(xdut.b)=2.2 v(xdut.e2)=0.05
