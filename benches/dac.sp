* hohga dac: hohga_dac5 alone, its outputs held at their working voltages, the IC2 and IC1 currents at all 32 codes
.param vdd=3.3
.param hold=200n
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* A DC sweep of the code needs gmin stepping at almost every code on the rc-extracted cell, which
* made one run take minutes, so the code steps through a transient instead, one hold a code, and
* the post script refuses a table whose currents still move at the end of a hold. Gear
* integration, because trapezoidal rings in the currents of the held outputs.
.option method=gear

* PB and CASP as the core's IBIAS diode and cascode line draw them, NG as hohga_bias's law
* line at one M_e1 finger, the law fed in as T^2.29 about 11.7 uA at 27 C
xpb pb pb bench bench sg13_hv_pmos w=4u l=1u ng=1 m=1
ipb pb 0 20u
xcasp casp casp bench bench sg13_hv_pmos w=0.5u l=0.5u ng=1 m=1
icasp casp 0 20u
xng ng ng 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
bng bench ng i=11.7u*pow((temper+273.15)/300.15, 2.29)

* outputs at the edges of their working range that leave the least headroom: P at its
* highest, B2 at its lowest
vp p 0 dc 1.31 ac 0
vb2 b2 0 dc 0.72 ac 0
vc1 c1 0 1.8

* the code counts down, 31 - n from n*hold to (n + 1)*hold, each bit a square wave; the DC value
* of every bit is high, so the operating point is the full scale
vd0 d0 0 dc {vdd} pulse({vdd} 0 {hold} 2n 2n {hold - 2n} {2*hold})
vd1 d1 0 dc {vdd} pulse({vdd} 0 {2*hold} 2n 2n {2*hold - 2n} {4*hold})
vd2 d2 0 dc {vdd} pulse({vdd} 0 {4*hold} 2n 2n {4*hold - 2n} {8*hold})
vd3 d3 0 dc {vdd} pulse({vdd} 0 {8*hold} 2n 2n {8*hold - 2n} {16*hold})
vd4 d4 0 dc {vdd} pulse({vdd} 0 {16*hold} 2n 2n {16*hold - 2n} {32*hold})

xdut vdd 0 pb casp ng d4 d3 d2 d1 d0 p b2 c1 hohga_dac5

.control
tran 5n 6.4u 0 50n

* each current 5 ns before the end of its hold and halfway through it, on a 5 ns grid
linearize v(vdd) v(p) v(b2) i(vp) i(vb2) i(vdd) v(xdut.s2_0) v(xdut.g2_0) v(xdut.s1_0) v(xdut.g1_0)
set grid = $curplot
let ic2 = vector(32)
let ic1 = vector(32)
let ic2_half = vector(32)
let ic1_half = vector(32)
let isupply = vector(32)
let n = 0
while n < 32
  let late = 40*n + 39
  let half = 40*n + 20
  let code = 31 - n
  let ic2[code] = i(vp)[late]
  let ic1[code] = -i(vb2)[late]
  let ic2_half[code] = i(vp)[half]
  let ic1_half[code] = -i(vb2)[half]
  let isupply[code] = -i(vdd)[late]
  let n = n + 1
end
let supply_ua = isupply[31]*1e6
let supply_code0_ua = isupply[0]*1e6
print supply_ua supply_code0_ua

* headroom of the one-unit groups at code 31
let ic2_unit_vsd_v = v(vdd)[39] - v(xdut.s2_0)[39]
let ic2_cascode_vsd_v = v(xdut.s2_0)[39] - v(xdut.g2_0)[39]
let ic2_switch_vsd_v = v(xdut.g2_0)[39] - v(p)[39]
let ic1_unit_vds_v = v(xdut.s1_0)[39]
let ic1_cascode_vds_v = v(xdut.g1_0)[39] - v(xdut.s1_0)[39]
let ic1_switch_vds_v = v(b2)[39] - v(xdut.g1_0)[39]
print ic2_unit_vsd_v ic2_cascode_vsd_v ic2_switch_vsd_v ic1_unit_vds_v ic1_cascode_vds_v ic1_switch_vds_v

* the table for the post script, in a plot of its own so that the code is its scale
setplot new
let code = vector(32)
let ic2 = {$grid}.ic2
let ic1 = {$grid}.ic1
let ic2_half = {$grid}.ic2_half
let ic1_half = {$grid}.ic1_half
set wr_singlescale
set wr_vecnames
wrdata dac_currents.txt code ic2 ic1 ic2_half ic1_half
.endc
.end
