* our own stand-in for hohga_core: the IBIAS pin pulled to VDD by 10 kohm, and Q2's collector on a
* stiff 185/145 ohm divider from a unity copy of that pin, so its VCE is 145/330 of the pin: 1.45 V
* until the sink comes on at 11 us, 1.3621 V once it is fully on at 12 us. Q1 a diode, and a third
* HBT, off, at 0.3 of VDD.
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rb VDD IBIAS 10k
ecopy pin VSS IBIAS VSS 1
rtop2 pin nc2 185
rbottom2 nc2 VSS 145
rb2 VDD nb2 1g
xq2 nc2 nb2 VSS VSS npn13G2 Nx=1
rb1 VDD nb1 100k
xq1 nb1 nb1 VSS VSS npn13G2 Nx=1
rtop3 VDD nc3 2.31k
rbottom3 nc3 VSS 990
xq3 nc3 VSS VSS VSS npn13G2 Nx=1
.ends
