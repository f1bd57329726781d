* our own stand-in for an rc-extracted hohga_core: flat bias nets (xbias_n), nets in NET__suffix
* pieces, and one npn13G2 whose inner nodes need guesses; the reference's rail over loop_ptat has
* the highest VCE, 1.6 V - 0.35 V
.subckt hohga_core P VDD VSS IBIAS
rload VDD__label1 VSS 1k
rsupply VDD VDD__label1 0.1
rb VDD IBIAS 10k
vp P__label3 VSS 0.9
rp P P__label3 0.1
vc1 c1 VSS 1.7
rc1 c1 c1__a_12_34t5 0.2
vb2 b2 VSS 0.8
vb1 b1 VSS 1.6
XQ2 P__label3 b2 VSS VSS npn13G2 Nx=10
vptat_collector xbias_ptat_collector VSS 0.7
vptat_emitter xbias_ptat_emitter VSS 0.06
vvbe_collector xbias_vbe_collector VSS 0.68
vloop_collector xbias_loop_collector VSS 0.69
vrail xbias_rail VSS 1.6
vloop_ptat xbias_loop_ptat VSS 0.35
vloop_difference xbias_loop_difference VSS 0.66
vloop_out_collector xbias_loop_out_collector VSS 0.67
vrail_middle xbias_rail_middle VSS 0.72
vrep_diode xbias_rep_diode VSS 1.52
vrep_mid xbias_rep_mid VSS 0.76
.ends
