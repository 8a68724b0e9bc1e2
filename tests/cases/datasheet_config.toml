include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 -m vcobench.envelope"

[[bench]]
name = "trim"
cell = ["vco_pair"]
command = "python3 benches/trim.py"

[[spec]]
name = "swing_stretch"
figure = "osc.swing_mvpp"
min = 300
unit = "mVpp"
stretch = true

[[spec]]
name = "power"
figure = "osc.power_mw"
max = 5
unit = "mW"
corners = ["tt"]

[[spec]]
name = "startup_time"
figure = "startup.t90_ns"
max = 5
unit = "ns"

[[spec]]
name = "trim_accuracy"
figure = "trim.error_pct"
max = 1.5
unit = "%"
at = { vdd = 1.2, temp = 27 }

[[spec]]
name = "trim_mismatch"
figure = "trim.error_pct"
max = 1.5
unit = "%"
at = { vdd = 1.2, temp = 27 }
samples = 2
