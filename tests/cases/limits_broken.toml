[[spec]]
name = "area"
figure = "$top.area_um2"
max = 20000.0.0
