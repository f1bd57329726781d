* our own stand-in for hohga_core: late_under with Q1's base on VSS, so Q2 conducts but Q1 has no
* emitter current even at DC
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rb VDD IBIAS 10k
rtop2 VDD nc2 195
rbottom2 nc2 VSS 135
rb2 VDD nb2 1g
xq2 nc2 nb2 VSS VSS npn13G2 Nx=1
rc1 VDD nc1 1k
xq1 nc1 VSS VSS VSS npn13G2 Nx=1
.ends
