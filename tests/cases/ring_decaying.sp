* stand-in for hohga_core: 1 uH, 1 nF and 500 ohm in parallel at P, so tau = 2RC = 1 us;
* an npn13G2 whose base follows P stands in for Q2
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
lp P VSS 1u
cp P VSS 1n
rp P VSS 500
rb VDD IBIAS 10k
vcc c2 VSS 1.0
eb b2 VSS vol='0.8 + 0.1*V(P)'
xq2 c2 b2 VSS VSS npn13G2 Nx=1
.ends
