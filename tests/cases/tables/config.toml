include = "tests/cases/tables/limits.toml"

[[spec]]
name = "proportional_gain"
figure = "qvco.kprop_mhz_per_v"
min = 10
max = 50
unit = "MHz/V"
about = "proportional gain"

[[spec]]
name = "zero_to_pole"
figure = "loop.pole_over_zero"
min = 4
about = "pole over zero"
