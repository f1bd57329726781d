* our own stand-in for hohga_core: Q2 as in late_sink, and a third HBT, off, whose collector is on a
* 1.0625k/1k divider with 11.65 nF to VSS. That node rises to 1.6 V with a time constant of 6.0 us,
* passes 1.4 V near 13 us, after the sink has brought Q2 under it, and is the highest at 20 us.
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
rtop3 VDD nc3 1.0625k
rbottom3 nc3 VSS 1k
cslow nc3 VSS 11.65n
xq3 nc3 VSS VSS VSS npn13G2 Nx=1
.ends
