# Rows of the datasheet tests, with made-up figures in datasheet_run
[[spec]]
name = "alpha"
figure = "osc.alpha_pct"
min = 0
unit = "%"
about = "Alpha margin"

[[spec]]
name = "beta"
figure = "loop.beta_ps"
max = 20
unit = "ps"
about = "Beta error"

[[spec]]
name = "gamma"
figure = "buffer.gamma_pct"
min = 45
max = 55
unit = "%"
about = "Gamma duty, not in the run"

[[spec]]
name = "cover_cold"
figure = "osc.alpha_pct"
min = 0
unit = "%"
corners = ["ss_hot"]
at = {temp = [-40]}
about = "Alpha margin at -40 C"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
about = "Power at 800 MHz"
