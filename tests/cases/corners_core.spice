* Test case for hohga::search_copy: another subckt first, hohga_core in mixed case with a named .ends
.subckt other a b
R1 a b 1k
.ends
.SUBCKT hohga_core P VDD VSS IBIAS
xq1 c1 b1 b2 VSS npn13g2 nx=1
XQ2 P b2 VSS VSS npn13g2
+ nx=10
R2 VDD c1 1k
.ENDS hohga_core
.subckt last x y
R3 x y 1k
.ends
