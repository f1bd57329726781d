# Test case for hohga::corner_limits: two corners, the four rows it reads and one it does not
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 3.0   # lowest supply
temp = -40

[[spec]]
name = "l_min"
min = 4.0

[[spec]]
name = "l_max"
max = 6.0

[[spec]]
name = "q_500m"
min = 4.0
about = "not read; a \"quoted\" word and a # in a string"

[[spec]]
name = "rin_min"
min = 0.01

[[spec]]
name = "rin_wide"
min = 0.02
stretch = false
