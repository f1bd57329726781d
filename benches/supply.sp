* hohga supply: supply current and HBT collector-emitter voltages at the fixed bias
.param vdd=3.3
vdd vdd 0 {vdd}
ibias ibias 0 20u
xdut p vdd 0 ibias hohga_core
.include nodeset.inc
.control
op
let idd_max_ma = -i(vdd)*1e3
let vce_q2 = v(p)
let vce_q1 = v(xdut.c1) - v(xdut.b2)
let vce_d1 = v(xdut.cl1) - v(xdut.cl2)
let vce_d2 = v(xdut.cl2)
let vbc_q1 = v(xdut.b1) - v(xdut.c1)
let vce_max_v = vce_q2
if vce_q1 > vce_max_v
  let vce_max_v = vce_q1
end
if vce_d1 > vce_max_v
  let vce_max_v = vce_d1
end
if vce_d2 > vce_max_v
  let vce_max_v = vce_d2
end
print idd_max_ma vce_q1 vce_q2 vce_d1 vce_d2 vce_max_v vbc_q1
.endc
.end
