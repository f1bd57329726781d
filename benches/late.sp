* hohga late: VDD ramped from 0 in 1 us with the IBIAS sink off, the sink switched on from 11 to 12 us; every HBT's VCE, and IC2 and Q1's emitter current against their DC values at 20 us
.param vdd=3.3
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* The sink is on for the DC reference and loses its current over its first 0.1 V, as in the
* startup deck. With the sink switched on in 0.1 us the extracted core stopped on a timestep at
* fast_cold; 1 us is still short against the bias cell's start.
vdrawn drawn 0 dc 1 pwl(0 0 11u 0 12u 1)
bibias ibias 0 i=20u*v(drawn)*(1 - exp(-max(v(ibias), 0)/0.1))
xdut p vdd 0 ibias hohga_core
.include nodeset.inc
.include hbt_vce.inc
* integration and shunts as in the startup deck
.option method=gear maxord=1 rshunt=1e10
.control
define higher(a, b) (a + b + abs(a - b))/2
save v(vdd) @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq1.qnpn13g2[ie]
op
set ic2_dc = $&@q.xdut.xq2.qnpn13g2[ic]
set ie1_dc = $&@q.xdut.xq1.qnpn13g2[ie]
let ic2_dc = $ic2_dc
let ie1_dc = $ie1_dc
if abs(ic2_dc) < 1e-9
  echo "late: the DC value of IC2 is zero"
  quit 1
end
if abs(ie1_dc) < 1e-9
  echo "late: the DC value of Q1's emitter current is zero"
  quit 1
end

tran 20n 20u 0 20n
meas tran ic2_late find @q.xdut.xq2.qnpn13g2[ic] at=20u
meas tran ie1_late find @q.xdut.xq1.qnpn13g2[ie] at=20u
let ic2_late_pct = 100*abs(ic2_late/$ic2_dc - 1)
let i1_late_pct = 100*abs(ie1_late/$ie1_dc - 1)

* highest VCE in each group, and the time that the highest of all spends above 1.4 V
let highest = v(vdd)*0 - 1
let vce_q2_late = -1
let vce_q1_late = -1
let vce_rest_late = -1
foreach vce $hbt_q2
  let highest = higher(highest, $vce)
  let vce_q2_late = higher(vce_q2_late, vecmax($vce))
end
foreach vce $hbt_q1
  let highest = higher(highest, $vce)
  let vce_q1_late = higher(vce_q1_late, vecmax($vce))
end
foreach vce $hbt_rest
  let highest = higher(highest, $vce)
  let vce_rest_late = higher(vce_rest_late, vecmax($vce))
end
let above = integ(highest gt 1.4)
let vce_above_late = 1e6*above[length(above) - 1]
let vce_late_v = vecmax(highest)
print ic2_late_pct i1_late_pct vce_q2_late vce_q1_late vce_rest_late vce_above_late vce_late_v
.endc
.end
