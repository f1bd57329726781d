* hohga dac_cap: hohga_dac5 alone, its outputs held at their working voltages, the capacitance at P and B2 at 500 MHz at code 31 and code 0
.param vdd=3.3
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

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

* code 31 at DC, so that one port at a time can be driven
vd0 d0 0 dc {vdd}
vd1 d1 0 dc {vdd}
vd2 d2 0 dc {vdd}
vd3 d3 0 dc {vdd}
vd4 d4 0 dc {vdd}

xdut vdd 0 pb casp ng d4 d3 d2 d1 d0 p b2 c1 hohga_dac5

.control
* one port driven at a time; the switches that are on join their group's nodes to the output
alter vp ac = 1
ac lin 1 500meg 500meg
let p_capacitance_ff = -imag(i(vp))/(2*pi*500e6)*1e15
print p_capacitance_ff
alter vp ac = 0
alter vb2 ac = 1
ac lin 1 500meg 500meg
let b2_capacitance_ff = -imag(i(vb2))/(2*pi*500e6)*1e15
print b2_capacitance_ff
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
ac lin 1 500meg 500meg
let b2_capacitance_code0_ff = -imag(i(vb2))/(2*pi*500e6)*1e15
print b2_capacitance_code0_ff
alter vb2 ac = 0
alter vp ac = 1
ac lin 1 500meg 500meg
let p_capacitance_code0_ff = -imag(i(vp))/(2*pi*500e6)*1e15
print p_capacitance_code0_ff
.endc
.end
