* hohga startup: VDD ramped from 0 in 1 us and in 10 ms with IBIAS present; IC2 and Q1's emitter current against their DC values
.param vdd=3.3
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* The chip's bias generator is a mirror that cannot pull IBIAS below VSS, so the sink loses its
* current over its first 0.1 V; an ideal 20 uA would drive the pin to -1.2 V while VDD is near zero.
bibias ibias 0 i=20u*(1 - exp(-max(v(ibias), 0)/0.1))
xdut p vdd 0 ibias hohga_core
.include nodeset.inc
* Trapezoidal integration stops on the replica diodes of the C1 clamp with VDD near 0.66 V in the slow
* ramp (timestep too small); Gear's does not. On the extracted core the ramps still stopped (the fast
* one at tt near 0.5 us, the slow one with the start-up device removed) until every node had
* 10 Gohm to ground. The figures are against the deck's own DC value, which carries the same shunts.
* 1 Gohm was too much: it started the cell without its start-up device.
* Magic numbers the extracted pieces differently in every run, and with the default truncation-error
* tolerance (trtol=7) some extractions still stopped on a timestep: the clean core's fast ramp at
* slow_hot (0.59 us), and with the start-up device removed the slow ramp at slow_cold (5.3 ms), where
* the dead cell creeps up on its leakage. trtol=1 took seven such decks from three CI runs through both
* ramps with the same end values; it about doubles the run time.
.option method=gear rshunt=1e10 trtol=1
.control
save v(vdd) @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq1.qnpn13g2[ie]
op
* Each analysis makes a new plot, so the figures are kept in variables between them.
set vfull = $&v(vdd)
set ic2_dc = $&@q.xdut.xq2.qnpn13g2[ic]
set ie1_dc = $&@q.xdut.xq1.qnpn13g2[ie]

* The fast ramp settles within tens of microseconds; the slow one is read 2 ms after its end.
tran 20n 50u
meas tran ic2_fast find @q.xdut.xq2.qnpn13g2[ic] at=50u
meas tran ie1_fast find @q.xdut.xq1.qnpn13g2[ie] at=50u
set ic2_fast = $&ic2_fast
set ie1_fast = $&ie1_fast
alter @vdd[pwl] = [ 0 0 10m $vfull ]
tran 2u 12m
meas tran ic2_slow find @q.xdut.xq2.qnpn13g2[ic] at=12m
meas tran ie1_slow find @q.xdut.xq1.qnpn13g2[ie] at=12m

* A dead DC solution gives no reference to judge against, which must fail rather than pass.
let ic2_dc = $ic2_dc
let ie1_dc = $ie1_dc
if abs(ic2_dc) < 1e-9
  echo "startup: the DC value of IC2 is zero"
  quit 1
end
if abs(ie1_dc) < 1e-9
  echo "startup: the DC value of Q1's emitter current is zero"
  quit 1
end
let ic2_error_pct = 100*abs($ic2_fast/ic2_dc - 1)
if 100*abs(ic2_slow/ic2_dc - 1) > ic2_error_pct
  let ic2_error_pct = 100*abs(ic2_slow/ic2_dc - 1)
end
let i1_error_pct = 100*abs($ie1_fast/ie1_dc - 1)
if 100*abs(ie1_slow/ie1_dc - 1) > i1_error_pct
  let i1_error_pct = 100*abs(ie1_slow/ie1_dc - 1)
end
print ic2_error_pct i1_error_pct
.endc
.end
