* our own stand-in for hohga_dac5: the IC2 MSB half a unit heavy (16.5 units of 10 uA), the IC1 array exact at 12 uA
.lib cornerMOShv.lib mos_tt
.subckt hohga_dac5 VDD VSS PB CASP NG D4 D3 D2 D1 D0 P B2 C1
bp VDD P i=10u*(16.5*v(D4) + 8*v(D3) + 4*v(D2) + 2*v(D1) + 1*v(D0))/v(VDD)
bb B2 VSS i=12u*(16*v(D4) + 8*v(D3) + 4*v(D2) + 2*v(D1) + 1*v(D0))/v(VDD)
bc C1 VSS i=12u*(16*(1 - v(D4)/v(VDD)) + 8*(1 - v(D3)/v(VDD)) + 4*(1 - v(D2)/v(VDD)) + 2*(1 - v(D1)/v(VDD)) + 1*(1 - v(D0)/v(VDD)))
rpb PB VSS 1meg
rcasp CASP VSS 1meg
rng NG VSS 1meg
* the one-unit groups' inner nodes at set drops, and a leak and a capacitance on each output
vs2 VDD S2_0 0.5
vg2 S2_0 G2_0 0.7
vs1 S1_0 VSS 0.3
vg1 G1_0 S1_0 0.25
rp P VSS 10meg
rb2 B2 VSS 500k
cp P VSS 100f
cb2 B2 VSS 50f
.ends
