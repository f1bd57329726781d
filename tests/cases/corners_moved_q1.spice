* Test case for hohga::search_copy: Q1's emitter is not on B2
.subckt hohga_core P VDD VSS IBIAS
XQ1 C1 B1 E1 VSS npn13G2 Nx=1
XQ2 P B2 VSS VSS npn13G2 Nx=10
.ends
