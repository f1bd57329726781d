* our own test input: a wire capacitor without a value
.subckt hohga_core P VDD VSS IBIAS
Cw0 P VSS tenf
.ends
