* stand-in for an extracted core with a garbled wire resistance on B2
.subckt hohga_core P VDD VSS IBIAS
Rw1 b2 b2__n1 0.1
Rw2 b2__n1 b2__t1 0.3x
Rw3 b2__n1 b2__t2 0.25
Rw4 VSS__t1 VSS__n1 0.2
Rw5 VSS__n1 VSS 0.3
Rw6 b1 b1__t1 4
Rw7 b1 b1__t1 4
X1 b2__t1 VSS__t1 cap_cmim l=38u w=38u
X2 b1__t1 b2__t2 cap_cmim l=11u w=11u
X3 n1 P cap_cmim l=32u w=32u
XQ2 P b2 VSS VSS npn13g2 nx=10
.ends
