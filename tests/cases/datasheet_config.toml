include = ["datasheet_limits.toml"]

[[spec]]
name = "peak"
figure = "startup.peak_v"
max = 1.26
unit = "V"
about = "Peak output during start-up"
at = {temp = [-40, 105]}
