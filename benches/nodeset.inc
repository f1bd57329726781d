* Starting guesses for the operating point of hohga_core. Newton from zero runs the IBIAS node to
* nan and falls back to gmin stepping, some 470 iterations that take over 10 s on the extracted
* netlist with its 330 MOS fingers; from here it converges in about 13.
.nodeset v(ibias)=2.1 v(p)=1.0 v(xdut.b1)=1.65 v(xdut.b2)=0.82 v(xdut.n1)=1.3 v(xdut.c1)=1.7
.nodeset v(xdut.cl1)=1.6 v(xdut.cl2)=0.79 v(xdut.mid)=2.8 v(xdut.casp)=1.6 v(xdut.nref)=0.9
