name = "crossings"
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_1v62_0c"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_lowrc_1v62_85c"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "wake_time"
figure = "wake.t_reg_us"
max = 25
unit = "us"
at = {iload = [0.0005, 0.005]}

[[spec]]
name = "ea_headroom"
figure = "ea_op.sat_margin_mv"
min = 0
unit = "mV"

[[spec]]
name = "ramp"
figure = "wake.ramp_steps"
min = 16
max = 16
at = {iload = [0.0005, 0.005]}

[[spec]]
name = "output_noise"
figure = "noise.vout_uvrms"
max = 150
unit = "uV"
stretch = true
