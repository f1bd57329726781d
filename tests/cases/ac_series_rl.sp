* stand-in for hohga_core: 4 ohm in series with 5 nH
.subckt hohga_core P VDD VSS IBIAS
rs P mid 4
ls mid VSS 5n
rb VDD IBIAS 10k
.ends
