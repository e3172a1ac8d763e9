[[spec]]
name = "supply_power"
figure = "loop.power_mw"
max = 40
unit = "mW"
about = "supply power"

[[spec]]
name = "random_jitter"
figure = "model.random_jitter_ps"
max = 1.5
unit = "ps"
about = "integrated random jitter (model estimate)"
