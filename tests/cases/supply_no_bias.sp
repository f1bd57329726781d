* stand-in for hohga_core without the reference's nodes, which the deck must not pass over
.subckt hohga_core P VDD VSS IBIAS
rload VDD VSS 1k
rb VDD IBIAS 10k
vp P VSS 1.0
vc1 c1 VSS 1.9
vb2 b2 VSS 0.8
vb1 b1 VSS 1.6
.ends
