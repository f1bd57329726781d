# our own test input: the AC rows with a narrower L band, which rules out codes 2 to 5
[[spec]]
name = "l_min"
min = 4.8

[[spec]]
name = "l_max"
max = 6.0

[[spec]]
name = "rin_min"
min = 0.01

[[spec]]
name = "rin_wide"
min = 0.01

[[spec]]
name = "q_500m"
min = 4.0
