# Test case for hohga::corner_limits: a process that the kit has no section for
[[corner]]
name = "tt"
process = "nokit"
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

[[spec]]
name = "rin_wide"
min = 0.01
