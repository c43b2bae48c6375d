kit = "sg13g2"

[mixer]
length_um = 0.39
finger_width_um = 0.8
first_fingers = 8
second_fingers = 2
unit_cap_side_um = 20.0
shunt_units = 2
pair_units = 4
