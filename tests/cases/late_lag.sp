* our own stand-in for hohga_core: Q2's emitter current forced by a transconductance of 3 uA/V on
* a node that follows VDD through 10 kohm and 1.3 nF, so IC2 lags the supply by 13 us and is
* still about 22% low at 20 us. Q2's base sits on a stiff divider at 1.5 V; Q1 a diode.
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rb VDD IBIAS 10k
rx VDD nx 10k
cx nx VSS 1.3n
gsink ne2 VSS nx VSS 3u
rtop2 VDD nb2 1.2k
rbottom2 nb2 VSS 1k
rc2 VDD nc2 1k
xq2 nc2 nb2 ne2 VSS npn13G2 Nx=1
rb1 VDD nb1 100k
xq1 nb1 nb1 VSS VSS npn13G2 Nx=1
.ends
