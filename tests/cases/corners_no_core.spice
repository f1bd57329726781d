* Test case for hohga::search_copy: no hohga_core subckt
.subckt other P VDD VSS IBIAS
XQ1 C1 B1 B2 VSS npn13G2 Nx=1
.ends
