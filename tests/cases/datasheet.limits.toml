# Datasheet generator test: corners and rows
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85

[[spec]]
name = "swing"
figure = "lock.swing_mv"
min = 300
unit = "mV"
at = {lo_ghz = [4.5, 4.8, 5.0], lo_dbm = 0}
about = "Differential peak output swing"

[[spec]]
name = "wake_lock"
figure = "lock.lock_ns"
max = 60
unit = "ns"
at = {lo_ghz = [4.5, 4.8, 5.0], lo_dbm = 0}
about = "Output locked after enable"

[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 47
max = 53
unit = "%"
samples = 3
about = "Output duty cycle"

[[spec]]
name = "model_sensitivity"
figure = "model.sens_4g8_dbm"
max = -15
unit = "dBm"
stretch = true
about = "Model sensitivity at 4.8 GHz"
corners = [
    "tt",
]
reason = "the model is compared at the typical corner"
