# Test case for hohga::corner_limits: a line that is no key = value
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp 27
