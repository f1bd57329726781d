* stand-in with two capacitors from B2 to VSS, so that Cb2 cannot be told apart
.subckt hohga_core P VDD VSS IBIAS
Rw1 b2 b2__t1 0.1
Rw2 b2 b2__t2 0.1
Rw3 VSS__t1 VSS 0.2
Rw4 VSS__t2 VSS 0.2
Rw6 b1 b1__t1 4
Rw7 b2 b2__t3 0.25
X1 b2__t1 VSS__t1 cap_cmim l=38u w=38u
X2 b2__t2 VSS__t2 cap_cmim l=10u w=10u
X3 b1__t1 b2__t3 cap_cmim l=11u w=11u
.ends
