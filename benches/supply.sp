* hohga supply: supply current, HBT collector-emitter voltages and Q1's base-collector voltage at the fixed bias
.param vdd=3.3
vdd vdd 0 {vdd}
ibias ibias 0 20u
xdut p vdd 0 ibias hohga_core
.include nodeset.inc
.control
op
let idd_max_ma = -i(vdd)*1e3

* the gyrator, then the reference's HBTs whose collectors are not on their bases
let vce_q2 = v(p)
let vce_q1 = v(xdut.c1) - v(xdut.b2)
let vce_ptat_eight = v(xdut.xbias.ptat_collector) - v(xdut.xbias.ptat_emitter)
let vce_vbe = v(xdut.xbias.vbe_collector)
let vce_loop_bias = v(xdut.xbias.loop_collector)
let vce_loop_ptat = v(xdut.xbias.rail) - v(xdut.xbias.loop_ptat)
let vce_loop_difference = v(xdut.xbias.rail) - v(xdut.xbias.loop_difference)
let vce_loop_out = v(xdut.xbias.loop_out_collector)
let vce_rail = v(xdut.xbias.rail) - v(xdut.xbias.rail_middle)
let vce_replica = v(xdut.xbias.rep_diode) - v(xdut.xbias.rep_mid)

let vce_max_v = vce_q2
foreach name vce_q1 vce_ptat_eight vce_vbe vce_loop_bias vce_loop_ptat vce_loop_difference vce_loop_out vce_rail vce_replica
  if $name > vce_max_v
    let vce_max_v = $name
  end
end
let vcb_q1_v = v(xdut.c1) - v(xdut.b1)
print idd_max_ma vce_q1 vce_q2 vce_loop_ptat vce_loop_difference vce_replica vce_max_v vcb_q1_v
.endc
.end
