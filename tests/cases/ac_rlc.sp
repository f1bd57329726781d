* stand-in for hohga_core: 4 ohm and 5 nH in series, 0.5 pF across the port; L rises with frequency
.subckt hohga_core P VDD VSS IBIAS
rs P mid 4
ls mid VSS 5n
cp P VSS 0.5p
rb VDD IBIAS 10k
.ends
