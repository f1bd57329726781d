* hohga ac: port impedance with 1 A AC into P, 100 kHz to 20 GHz
.param vdd=3.3
vdd vdd 0 {vdd}
ibias ibias 0 20u
xdut p vdd 0 ibias hohga_core
.include nodeset.inc
iin 0 p dc 0 ac 1
.control
ac dec 50 1e5 2e10
let z = v(p)
let lnh = imag(z)/(2*pi*frequency)*1e9
let rohm = real(z)
let qv = imag(z)/real(z)

* A window's min and max see only grid points, which miss its edges, so the edges are interpolated and added.
meas ac l_window_min min lnh from=1e8 to=1e9
meas ac l_window_max max lnh from=1e8 to=1e9
meas ac l_100m_nh find lnh at=1e8
meas ac l_1g_nh find lnh at=1e9
meas ac r_window_min min rohm from=1e5 to=2e9
meas ac r_2g_ohm find rohm at=2e9
meas ac r_wide_window_min min rohm from=2e9 to=2e10
meas ac r_20g_ohm find rohm at=2e10
meas ac l_500m_nh find lnh at=5e8
meas ac q_500m find qv at=5e8
meas ac r_flat_window_min min rohm from=1e7 to=1e9
meas ac r_flat_window_max max rohm from=1e7 to=1e9
meas ac r_10m_ohm find rohm at=1e7
meas ac r_1g_ohm find rohm at=1e9

let l_min_nh = l_window_min
if l_100m_nh < l_min_nh
  let l_min_nh = l_100m_nh
end
if l_1g_nh < l_min_nh
  let l_min_nh = l_1g_nh
end
let l_max_nh = l_window_max
if l_100m_nh > l_max_nh
  let l_max_nh = l_100m_nh
end
if l_1g_nh > l_max_nh
  let l_max_nh = l_1g_nh
end
let rin_min_ohm = r_window_min
if r_2g_ohm < rin_min_ohm
  let rin_min_ohm = r_2g_ohm
end
let rin_wide_ohm = r_wide_window_min
if r_2g_ohm < rin_wide_ohm
  let rin_wide_ohm = r_2g_ohm
end
if r_20g_ohm < rin_wide_ohm
  let rin_wide_ohm = r_20g_ohm
end
let r_flat_min = r_flat_window_min
let r_flat_max = r_flat_window_max
if r_10m_ohm < r_flat_min
  let r_flat_min = r_10m_ohm
end
if r_1g_ohm < r_flat_min
  let r_flat_min = r_1g_ohm
end
if r_10m_ohm > r_flat_max
  let r_flat_max = r_10m_ohm
end
if r_1g_ohm > r_flat_max
  let r_flat_max = r_1g_ohm
end
let r_flatness = r_flat_max/r_flat_min
print l_min_nh l_max_nh rin_min_ohm rin_wide_ohm r_flatness
.endc
.end
