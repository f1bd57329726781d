* hohga startup: VDD ramped from 0 in 1 us and in 10 ms with IBIAS drawn; IC2 and Q1's emitter current against their DC values, and every HBT's VCE
.param vdd=3.3
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* The chip's bias generator is a mirror that cannot pull IBIAS below VSS, so the sink loses its
* current over its first 0.1 V; an ideal 20 uA would drive the pin to -1.2 V while VDD is near zero.
bibias ibias 0 i=20u*(1 - exp(-max(v(ibias), 0)/0.1))
xdut p vdd 0 ibias hohga_core
.include nodeset.inc
* The bench runner writes the lists hbt_q2, hbt_q1 and hbt_rest of VCE expressions from the netlist.
.include hbt_vce.inc
* Trapezoidal integration stops on the replica diodes of the C1 clamp with VDD near 0.66 V in the slow
* ramp (timestep too small). On the extracted core, whose pieces Magic numbers differently in every
* run, second-order Gear stopped or crawled in some extractions, at any truncation-error tolerance
* that we tried, with VDD between 0.5 and 0.9 V. Backward Euler (Gear of order one), with every node
* at 10 Gohm to ground and the slow ramp's step held to 20 us, took the five clean decks of one CI
* run through both ramps. The fast ramp keeps its step at 20 ns: at 100 ns the cell without its
* start-up device stopped on a timestep at 49.5 us at fast_hot in one extraction, with Gear of
* either order. The figures are against the deck's own DC value, which carries the same shunts.
* 1 Gohm was too much: it started the cell without its start-up device.
.option method=gear maxord=1 rshunt=1e10
.control
define higher(a, b) (a + b + abs(a - b))/2
save v(vdd) @q.xdut.xq2.qnpn13g2[ic] @q.xdut.xq1.qnpn13g2[ie]
op
* Each analysis makes a new plot, so the figures are kept in variables between them.
set vfull = $&v(vdd)
set ic2_dc = $&@q.xdut.xq2.qnpn13g2[ic]
set ie1_dc = $&@q.xdut.xq1.qnpn13g2[ie]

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
print ic2_dc ie1_dc

* The fast ramp is read 19 us after its end and the slow one 2 ms after its end.
* Both figures are the worst of the two ramps, so a fast ramp that already misses the rows' 5%
* decides them, and the slow ramp is skipped. The cell without its start-up device is caught
* here at every corner, and its slow ramp, in which it creeps up on its leakage, stopped on a
* timestep in most extractions. VCE is judged over both ramps, so it is printed only when both ran.
set missed = 0
set vce_max = 0
foreach run 1 2
  if $missed = 0
    if $run = 1
      set ramp = fast
      tran 20n 20u 0 20n
      meas tran ic2_fast find @q.xdut.xq2.qnpn13g2[ic] at=20u
      meas tran ie1_fast find @q.xdut.xq1.qnpn13g2[ie] at=20u
      let ic2_fast_pct = 100*abs(ic2_fast/$ic2_dc - 1)
      let i1_fast_pct = 100*abs(ie1_fast/$ie1_dc - 1)
      set ic2_error = $&ic2_fast_pct
      set i1_error = $&i1_fast_pct
      if $ic2_error > 5
        set missed = 1
      end
      if $i1_error > 5
        set missed = 1
      end
      if $missed
        echo "startup: the fast ramp misses 5%, so the slow ramp is not run"
      end
    end
    if $run = 2
      set ramp = slow
      alter @vdd[pwl] = [ 0 0 10m $vfull ]
      tran 2u 12m 0 20u
      meas tran ic2_slow find @q.xdut.xq2.qnpn13g2[ic] at=12m
      meas tran ie1_slow find @q.xdut.xq1.qnpn13g2[ie] at=12m
      let ic2_slow_pct = 100*abs(ic2_slow/$ic2_dc - 1)
      let i1_slow_pct = 100*abs(ie1_slow/$ie1_dc - 1)
      if ic2_slow_pct > $ic2_error
        set ic2_error = $&ic2_slow_pct
      end
      if i1_slow_pct > $i1_error
        set i1_error = $&i1_slow_pct
      end
    end

    * the highest VCE in each group, and the time that the highest of all spends above 1.4 V
    let highest = v(vdd)*0 - 1
    let peak_q2 = -1
    let peak_q1 = -1
    let peak_rest = -1
    foreach vce $hbt_q2
      let highest = higher(highest, $vce)
      let peak_q2 = higher(peak_q2, vecmax($vce))
    end
    foreach vce $hbt_q1
      let highest = higher(highest, $vce)
      let peak_q1 = higher(peak_q1, vecmax($vce))
    end
    foreach vce $hbt_rest
      let highest = higher(highest, $vce)
      let peak_rest = higher(peak_rest, vecmax($vce))
    end
    let above = integ(highest gt 1.4)
    let above_us = 1e6*above[length(above) - 1]
    let peak = vecmax(highest)
    echo "vce_q2_$ramp = $&peak_q2"
    echo "vce_q1_$ramp = $&peak_q1"
    echo "vce_rest_$ramp = $&peak_rest"
    echo "vce_above_$ramp = $&above_us"
    if peak > $vce_max
      set vce_max = $&peak
    end
  end
end

let ic2_error_pct = $ic2_error
let i1_error_pct = $i1_error
print ic2_error_pct i1_error_pct
if $missed = 0
  let vce_max_v = $vce_max
  print vce_max_v
end
.endc
.end
