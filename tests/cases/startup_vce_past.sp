* our own stand-in for hohga_core: Q2's collector on a stiff 185/145 ohm divider from VDD, so its
* VCE is 145/330 of VDD and peaks at 1.45 V; Q1 a diode, and a third HBT, off, at 0.3 of VDD.
* Q2's base is fed through 1 Gohm, so that its few microamperes do not move the divider.
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rtop2 VDD nc2 185
rbottom2 nc2 VSS 145
rb2 VDD nb2 1g
xq2 nc2 nb2 VSS VSS npn13G2 Nx=1
rb1 VDD nb1 100k
xq1 nb1 nb1 VSS VSS npn13G2 Nx=1
rtop3 VDD nc3 2.31k
rbottom3 nc3 VSS 990
xq3 nc3 VSS VSS VSS npn13G2 Nx=1
rb VDD IBIAS 10k
.ends
