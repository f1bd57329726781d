* stand-in under another name, so the deck finds no hohga_core
.subckt hohga_other P VDD VSS IBIAS
rs P VSS 4
rb VDD IBIAS 10k
.ends
