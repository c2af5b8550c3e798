include = "signoff/tutis.limits.toml"

[[bench]]
name = "convert"
deck = "benches/convert.sp"

[[spec]]
name = "window"
about = "Output within its window"
figure = "supply.window_v"
min = 0.1
max = 1.0
unit = "V"

[[spec]]
name = "margin"
about = "Loop phase margin"
figure = "stability.pm_deg"
min = 45
unit = "deg"
