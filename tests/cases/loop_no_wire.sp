* stand-in whose Cb2 bottom plate has no wire back to VSS
.subckt hohga_core P VDD VSS IBIAS
Rw1 b2 b2__t1 0.1
Rw3 VSS__t1 VSS__n1 0.2
Rw8 VSS VSS__n2 0.1
Rw6 b1 b1__t1 4
Rw7 b2 b2__t3 0.25
X1 b2__t1 VSS__t1 cap_cmim l=38u w=38u
X3 b1__t1 b2__t3 cap_cmim l=11u w=11u
.ends
