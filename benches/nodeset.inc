* Starting guesses for the operating point of hohga_core at tt, 3.3 V and 27 C, from an op run of
* the schematic. Newton from zero runs the IBIAS node to nan, and gmin and source stepping fail on
* the bias cell. Its nets are named twice, once as in the schematic (xdut.xbias.n) and once as in
* the flat extracted netlist (xdut.xbias_n); ngspice passes over the form that does not exist.
.nodeset v(ibias)=2.08 v(p)=1.02 v(xdut.b1)=1.66 v(xdut.b2)=0.82 v(xdut.c1)=1.81 v(xdut.casp)=1.60
.nodeset v(xdut.ib1)=1.76 v(xdut.mid)=2.80 v(xdut.n1)=1.18 v(xdut.n2)=1.64 v(xdut.ng)=0.96 v(xdut.nref)=0.93
.nodeset v(xdut.pg)=2.18 v(xdut.rsn)=1.65
.nodeset v(xdut.xbias.difference)=1.82 v(xdut.xbias.loop_collector)=0.67 v(xdut.xbias.loop_difference)=0.66 v(xdut.xbias.loop_out_collector)=0.66 v(xdut.xbias.loop_ptat)=0.67 v(xdut.xbias.loop_top)=1.31
.nodeset v(xdut.xbias.ptat_base)=0.67 v(xdut.xbias.ptat_cascode)=1.58 v(xdut.xbias.ptat_collector)=0.67 v(xdut.xbias.ptat_emitter)=0.06 v(xdut.xbias.ptat_gate)=2.03 v(xdut.xbias.rail)=1.43
.nodeset v(xdut.xbias.rail_middle)=0.72 v(xdut.xbias.rep_diode)=1.52 v(xdut.xbias.rep_gate)=0.89 v(xdut.xbias.rep_mid)=0.76 v(xdut.xbias.rep_top)=1.83 v(xdut.xbias.shunt_gate)=0.83
.nodeset v(xdut.xbias.sink_difference)=1.02 v(xdut.xbias.sink_ptat)=0.92 v(xdut.xbias.start)=0.03 v(xdut.xbias.vbe_base)=0.75 v(xdut.xbias.vbe_collector)=0.67 v(xdut.xbias.vbe_top)=1.66
.nodeset v(xdut.xbias_difference)=1.82 v(xdut.xbias_loop_collector)=0.67 v(xdut.xbias_loop_difference)=0.66 v(xdut.xbias_loop_out_collector)=0.66 v(xdut.xbias_loop_ptat)=0.67 v(xdut.xbias_loop_top)=1.31
.nodeset v(xdut.xbias_ptat_base)=0.67 v(xdut.xbias_ptat_cascode)=1.58 v(xdut.xbias_ptat_collector)=0.67 v(xdut.xbias_ptat_emitter)=0.06 v(xdut.xbias_ptat_gate)=2.03 v(xdut.xbias_rail)=1.43
.nodeset v(xdut.xbias_rail_middle)=0.72 v(xdut.xbias_rep_diode)=1.52 v(xdut.xbias_rep_gate)=0.89 v(xdut.xbias_rep_mid)=0.76 v(xdut.xbias_rep_top)=1.83 v(xdut.xbias_shunt_gate)=0.83
.nodeset v(xdut.xbias_sink_difference)=1.02 v(xdut.xbias_sink_ptat)=0.92 v(xdut.xbias_start)=0.03 v(xdut.xbias_vbe_base)=0.75 v(xdut.xbias_vbe_collector)=0.67 v(xdut.xbias_vbe_top)=1.66
