# our own test input: rows in the form of signoff/hohga.toml
[vars]
top = "hohga_core"

[[spec]]
name = "l_sized"
figure = "ac.l_500m_nh"
min = 4.5
max = 5.5

[[spec]]
name = "l_half"
figure = "ac.l_500m_nh"
min = 4.5
