* our own test input: wire capacitors as Magic writes them in an extracted hohga_core
.subckt hohga_core P VDD VSS IBIAS
Cw0 P__label3xn24 VSS 10e-15
Cw1 P mid 5e-15
Cw2 b1__w_3307_8292n27 b2__emitter2xt0 2e-15
Cw3 b2__emitter2xt0 b1 1e-15
Cw4 b2 net_7_99_51_66 3e-15
Cw5 n1 n2__x 4e-15
Cw6 VDD VSS 9e-15
.ends
