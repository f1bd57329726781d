* hohga ring: P left open, a 100 fC current pulse into P (100 uA for 0.9 ns flat and 0.1 ns edges), ringing at P and in IC2 must die out
.param vdd=3.3
vdd vdd 0 {vdd}
ibias ibias 0 20u
xdut p vdd 0 ibias hohga_core
.include nodeset.inc
iin 0 p pulse(0 100u 10n 0.1n 0.1n 0.9n 1)
.control
save v(p) @q.xdut.xq2.qnpn13g2[ic]
tran 0.05n 5u 0 1n
meas tran p_early pp v(p) from=10n to=1u
meas tran p_late pp v(p) from=3u to=5u
meas tran ic2_early pp @q.xdut.xq2.qnpn13g2[ic] from=10n to=1u
meas tran ic2_late pp @q.xdut.xq2.qnpn13g2[ic] from=3u to=5u
meas tran p_rest find v(p) at=9n
meas tran p_high max v(p) from=10n to=1u
meas tran p_low min v(p) from=10n to=1u
let ring_p_ratio = p_late/p_early
let ring_ic2_ratio = ic2_late/ic2_early
let ring_p_peak_mv = (p_high - p_rest)*1e3
if p_rest - p_low > p_high - p_rest
  let ring_p_peak_mv = (p_rest - p_low)*1e3
end
print ring_p_ratio ring_ic2_ratio ring_p_peak_mv
.endc
.end
