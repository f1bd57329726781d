* our own stand-in for hohga_core: startup_vce_under with Q2 renamed xq5, so the core has no xq2
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rtop2 VDD nc2 195
rbottom2 nc2 VSS 135
rb2 VDD nb2 1g
xq5 nc2 nb2 VSS VSS npn13G2 Nx=1
rb1 VDD nb1 100k
xq1 nb1 nb1 VSS VSS npn13G2 Nx=1
rb VDD IBIAS 10k
.ends
