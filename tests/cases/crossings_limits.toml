[[spec]]
name = "function"
figure = "dc.vout_v"
min = 1.164
max = 1.236

[[spec]]
name = "output_error"
figure = "dc.error_pct"
max = 3

[[spec]]
name = "output_error_tight"
figure = "dc.error_pct"
max = 2

[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
max = 50

[[spec]]
name = "undershoot_stretch"
figure = "load_step.undershoot_mv"
max = 20
stretch = true

[[spec]]
name = "pm_outer"
figure = "loop.pm_outer_deg"
min = 45
