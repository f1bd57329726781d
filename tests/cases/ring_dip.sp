* stand-in for hohga_core: 1 nF and 500 ohm at P, and a 300 fC pulse drawn out of P at 20 ns,
* so that P rises by 0.1 mV after the deck's pulse and then falls to about -0.2 mV;
* an npn13G2 whose base follows P stands in for Q2
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
cp P VSS 1n
rp P VSS 500
idip P VSS pulse(0 300u 20n 0.1n 0.1n 0.9n 1)
rb VDD IBIAS 10k
vcc c2 VSS 1.0
eb b2 VSS vol='0.8 + 0.1*V(P)'
xq2 c2 b2 VSS VSS npn13G2 Nx=1
.ends
