* our own stand-in for hohga_core: Q2's collector on a 210/120 ohm divider, 1.2 V at full supply, and
* a third HBT, off, whose collector is on a 106.25k/100k divider with 10 nF to VSS. That node rises
* to 1.6 V with a time constant of 0.5 ms, so it passes Q2 on the slow ramp only.
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rtop2 VDD nc2 210
rbottom2 nc2 VSS 120
rb2 VDD nb2 1g
xq2 nc2 nb2 VSS VSS npn13G2 Nx=1
rb1 VDD nb1 100k
xq1 nb1 nb1 VSS VSS npn13G2 Nx=1
rtop3 VDD nc3 106.25k
rbottom3 nc3 VSS 100k
cslow nc3 VSS 10n
xq3 nc3 VSS VSS VSS npn13G2 Nx=1
rb VDD IBIAS 10k
.ends
