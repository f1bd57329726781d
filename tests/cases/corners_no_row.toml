# Test case for hohga::corner_limits: the row rin_wide is missing
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "l_min"
min = 4.0

[[spec]]
name = "l_max"
max = 6.0

[[spec]]
name = "rin_min"
min = 0.01
