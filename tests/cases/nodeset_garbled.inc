* a .nodeset value that is neither a number nor {vdd-x}
.nodeset v(ibias)={2*vdd} v(p)=1.0
