kind = "models"

# CORNERS
[[corner]]
name = "tt"
vdd = 1.8

[[corner]]
name = "ss_cold"
vdd = 1.62

[[corner]]
name = "ff_hot"
vdd = 1.98

# BINDING ROWS
[[spec]]
name = "wake_time"
figure = "wake.t_reg_us"
max = 25
unit = "us"
at = {iload = [0.0005, 0.005]}

[[spec]]
name = "phase_margin"
figure = "wake.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "ramp_dnl"
figure = "wake.dnl_lsb"
max = 0.25
unit = "LSB"
samples = 20
statistic = "3sigma"
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "code_error_mismatch"
figure = "wake.code_error_mv"
max = 12
unit = "mV"
samples = 2
