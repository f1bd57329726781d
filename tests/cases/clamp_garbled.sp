* stand-in for hohga_core with an element line that ngspice cannot read
.subckt hohga_core P VDD VSS IBIAS
rb VDD IBIAS 10k
rc1 C1 VSS
.ends
