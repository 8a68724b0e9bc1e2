kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 100
res = "wcs"
cap = "wcs"

[[spec]]
name = "swing"
figure = "osc.swing_mvpp"
min = 250
unit = "mVpp"
