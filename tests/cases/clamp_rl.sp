* stand-in for hohga_core: C1 is 100 ohm in series with 100 nH to VSS, so its impedance rises
.subckt hohga_core P VDD VSS IBIAS
rb VDD IBIAS 10k
rp P VSS 1k
rc1 C1 middle 100
lc1 middle VSS 100n
.ends
