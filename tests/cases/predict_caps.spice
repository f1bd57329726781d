* our own test input: the two capacitors of hohga_core as the schematic writes them
.subckt hohga_core P VDD VSS IBIAS
XCb1 B1 B2 cap_cmim w=8.11e-6 l=8.11e-6 m=1
XCb2 B2 VSS cap_cmim w=40.77u l=40.77u m=1
.ends
