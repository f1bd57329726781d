* hohga bias: hohga_bias alone, its NG line into an M_e1 of the core's size with the drain held at V(B2), PG into an M_feed
.param vdd=3.3
vdd vdd 0 {vdd}
ibias ibias 0 20u
xdut vdd 0 ibias pg ng c1 hohga_bias
xe1 out ng 0 0 sg13_hv_nmos w=124u l=2u ng=31 m=1
vout out 0 0.82
xfeed feed pg vdd vdd sg13_hv_pmos w=272u l=2u ng=34 m=1
vfeed feed 0 1.8
vc1 c1 0 1.8
.nodeset v(ibias)={vdd-1.22} v(pg)={vdd-1.12} v(ng)=0.96 v(xdut.difference)=1.82 v(xdut.loop_collector)=0.67 v(xdut.loop_difference)=0.66
.nodeset v(xdut.loop_out_collector)=0.66 v(xdut.loop_ptat)=0.67 v(xdut.loop_top)=1.31 v(xdut.ptat_base)=0.67 v(xdut.ptat_cascode)=1.58 v(xdut.ptat_collector)=0.67
.nodeset v(xdut.ptat_emitter)=0.06 v(xdut.ptat_gate)=2.03 v(xdut.rail)=1.43 v(xdut.rail_middle)=0.72 v(xdut.sink_difference)=1.02 v(xdut.sink_ptat)=0.92
.nodeset v(xdut.start)=0.03 v(xdut.vbe_base)=0.75 v(xdut.vbe_collector)=0.67 v(xdut.vbe_top)=1.66
.nodeset v(xdut.rep_top)=1.83 v(xdut.rep_gate)=0.89 v(xdut.rep_diode)=1.52 v(xdut.rep_mid)=0.76 v(xdut.shunt_gate)=0.83
.control
op
let iout_ua = -i(vout)*1e6
let ifeed_ua = i(vfeed)*1e6
let feed_margin_pct = 100*(ifeed_ua/iout_ua - 1)
let isupply_ua = -i(vdd)*1e6 - ifeed_ua
print iout_ua ifeed_ua feed_margin_pct isupply_ua
.endc
.end
