# Limits with an unreadable value: the table script must stop on it
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "vbg_drift"
figure = "drift.ppm_per_c"
max = 60 60
unit = "ppm/C"
