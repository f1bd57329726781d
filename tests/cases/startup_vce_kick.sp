* our own stand-in for hohga_core: Q2's collector on a 198/132 ohm divider, 1.32 V at full supply,
* with 2 nF from VDD across the upper resistor. It lifts the collector by about 0.31 V on the fast
* ramp and by some 30 uV on the slow one.
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rtop2 VDD nc2 198
rbottom2 nc2 VSS 132
ckick VDD nc2 2n
rb2 VDD nb2 1g
xq2 nc2 nb2 VSS VSS npn13G2 Nx=1
rb1 VDD nb1 100k
xq1 nb1 nb1 VSS VSS npn13G2 Nx=1
rb VDD IBIAS 10k
.ends
