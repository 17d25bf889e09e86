kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "Lowest gain"
at = {iload = ["0", "10m"]}

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 40
unit = "uVrms"
about = "Integrated noise"
at = {cload = ["10p", "1u"]}

[[spec]]
name = "model_undershoot"
figure = "model.undershoot_error_pct"
max = 20
unit = "%"
about = "Undershoot of the model"
