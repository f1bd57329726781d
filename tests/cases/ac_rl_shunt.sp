* stand-in for hohga_core: 4 ohm in series with 5 nH shunted by 100 ohm; L falls with frequency
.subckt hohga_core P VDD VSS IBIAS
rs P mid 4
ls mid VSS 5n
rp mid VSS 100
rb VDD IBIAS 10k
.ends
