* stand-in for hohga_core: 1 kohm across the supply, node voltages with Q2 the highest VCE
.subckt stand_in_bias
vptat_collector ptat_collector 0 0.7
vptat_emitter ptat_emitter 0 0.06
vvbe_collector vbe_collector 0 0.68
vloop_collector loop_collector 0 0.69
vrail rail 0 1.43
vloop_ptat loop_ptat 0 0.67
vloop_difference loop_difference 0 0.66
vloop_out_collector loop_out_collector 0 0.67
vrail_middle rail_middle 0 0.72
vrep_diode rep_diode 0 1.52
vrep_mid rep_mid 0 0.76
.ends
.subckt hohga_core P VDD VSS IBIAS
rload VDD VSS 1k
rb VDD IBIAS 10k
vp P VSS 1.2
vc1 c1 VSS 1.7
vb2 b2 VSS 0.8
vb1 b1 VSS 1.6
xbias stand_in_bias
.ends
