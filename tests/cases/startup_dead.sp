* our own stand-in for hohga_core: a delta-VBE current cell with no start-up, Q1 the unit device
* and Q2 eight times its area, held equal by a PMOS mirror. Its DC solution is pushed to the live
* state by the nodesets below. A 200 kohm shunt on the base line keeps the loop gain under one at
* small currents, so from a supply ramp it stays at zero current.
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.subckt hohga_core P VDD VSS IBIAS
xm1 b b VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
xm2 a b VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
xq1 a a VSS VSS npn13G2 Nx=1
xq2 b a e2 VSS npn13G2 Nx=8
r2 e2 VSS 2.7k
ra a VSS 200k
rb VDD IBIAS 10k
.ends
.nodeset v(xdut.a)=0.75 v(xdut.b)=2.2 v(xdut.e2)=0.05
