* stand-in for hohga_core: the upper clamp diode has the highest VCE
.subckt hohga_core P VDD VSS IBIAS
rload VDD VSS 1k
rb VDD IBIAS 10k
vp P VSS 0.9
vc1 c1 VSS 1.7
vb2 b2 VSS 0.8
vb1 b1 VSS 1.6
vcl1 cl1 VSS 1.85
vcl2 cl2 VSS 0.85
.ends
