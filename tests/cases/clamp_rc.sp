* stand-in for hohga_core: C1 is 200 ohm beside 8 pF to VSS
.subckt hohga_core P VDD VSS IBIAS
rb VDD IBIAS 10k
rp P VSS 1k
rc1 C1 VSS 200
cc1 C1 VSS 8p
.ends
