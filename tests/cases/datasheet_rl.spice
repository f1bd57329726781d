* our own test input: stand-in for hohga_core, 4 ohm in series with 5 nH, 3.3 kohm from VDD to VSS
.subckt hohga_core P VDD VSS IBIAS
rs P mid 4
ls mid VSS 5n
rdd VDD VSS 3.3k
rb VDD IBIAS 10k
.ends
