* stand-in for hohga_core without a net C1
.subckt hohga_core P VDD VSS IBIAS
rb VDD IBIAS 10k
rp P VSS 1k
.ends
