* our own stand-in for hohga_core: startup_vce_past with the third HBT's substrate terminal left off
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rtop2 VDD nc2 185
rbottom2 nc2 VSS 145
rb2 VDD nb2 1g
xq2 nc2 nb2 VSS VSS npn13G2 Nx=1
rb1 VDD nb1 100k
xq1 nb1 nb1 VSS VSS npn13G2 Nx=1
rtop3 VDD nc3 2.31k
rbottom3 nc3 VSS 990
xq3 nc3 VSS VSS npn13G2 Nx=1
rb VDD IBIAS 10k
.ends
