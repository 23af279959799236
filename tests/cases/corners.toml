kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "vout_low"
figure = "dc.vout_min"
min = 1.365

[[corner]]
name = "ss_hot"   # slow and hot
process = "ss"
vdd = 1.70
temp = 85
res = "high"
cap = "high"
