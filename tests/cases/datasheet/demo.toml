include = "signoff/demo.limits.toml"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"

# PROJECT ROWS
[[spec]]
name = "model_wake_time"
figure = "model.wake_us"
max = 25
unit = "us"

# DATASHEET CHARACTERISTICS
[[spec]]
name = "line_regulation"
figure = "wake.line_mv_per_v"
min = -0.35
max = 0.35
unit = "mV/V"

# PROJECT ROWS NOT YET RUN
[[spec]]
name = "nm_phase_margin"
figure = "wake.nm_pm_deg"
min = 65
unit = "deg"
