* Starting guesses for the operating point of hohga_core at tt, 3.3 V and 27 C, from an op run of
* the schematic. Newton from zero runs the IBIAS node to nan, and gmin and source stepping fail on
* the bias cell. Sign-off renames the bias cell's nets (xdut.xbias.n) to those of the flat extracted
* netlist. Nodes that hang from VDD are given against the deck's vdd: with tt's values at 3.0 V and
* -40 C the operating point of the rc-extracted core took over 10 minutes, and 24 s with these.
* ngspice stops with a syntax error on a {} value whose node does not exist, so decks of stand-ins
* and of the tool read these lines through hohga::nodesets.
.nodeset v(ibias)={vdd-1.22} v(p)=1.02 v(xdut.b1)=1.66 v(xdut.b2)=0.82 v(xdut.c1)=1.81 v(xdut.casp)={vdd-1.70}
.nodeset v(xdut.ib1)={vdd-1.54} v(xdut.mid)={vdd-0.50} v(xdut.n1)=1.18 v(xdut.n2)=1.64 v(xdut.ng)=0.96 v(xdut.nref)=0.93
.nodeset v(xdut.pg)={vdd-1.12} v(xdut.rsn)=1.65
.nodeset v(xdut.xbias.difference)={vdd-1.48} v(xdut.xbias.loop_collector)=0.67 v(xdut.xbias.loop_difference)=0.66 v(xdut.xbias.loop_out_collector)=0.66 v(xdut.xbias.loop_ptat)=0.67 v(xdut.xbias.loop_top)=1.31
.nodeset v(xdut.xbias.ptat_base)=0.67 v(xdut.xbias.ptat_cascode)=1.58 v(xdut.xbias.ptat_collector)=0.67 v(xdut.xbias.ptat_emitter)=0.06 v(xdut.xbias.ptat_gate)={vdd-1.27} v(xdut.xbias.rail)=1.43
.nodeset v(xdut.xbias.rail_middle)=0.72 v(xdut.xbias.rep_diode)=1.52 v(xdut.xbias.rep_gate)=0.89 v(xdut.xbias.rep_mid)=0.76 v(xdut.xbias.rep_top)=1.83 v(xdut.xbias.shunt_gate)=0.83
.nodeset v(xdut.xbias.sink_difference)=1.02 v(xdut.xbias.sink_ptat)=0.92 v(xdut.xbias.start)=0.03 v(xdut.xbias.vbe_base)=0.75 v(xdut.xbias.vbe_collector)=0.67 v(xdut.xbias.vbe_top)=1.66
