kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "dco_low"
figure = "dco.f_min_ghz"
max = 5.0
unit = "GHz"

[[spec]]
name = "dco_high"
figure = "dco.f_max_ghz"
min = 8.0
unit = "GHz"

[[spec]]
name = "dco_power"
figure = "dco.power_mw"
max = 1.0
unit = "mW"
corners = ["tt"]

[[spec]]
name = "dco_low_wire2"
figure = "dco.f_min_wire2_ghz"
max = 5.0
unit = "GHz"
