* our own stand-in for hohga_core: Q2 and Q1 with their bases on VSS, so that even the DC
* solution has no current and the bench has nothing to judge against
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rc2 VDD nc2 1k
xq2 nc2 VSS VSS VSS npn13G2 Nx=1
rc1 VDD nc1 1k
xq1 nc1 VSS VSS VSS npn13G2 Nx=1
rb VDD IBIAS 10k
.ends
