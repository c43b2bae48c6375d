kit = "sg13g2"

[mixer]
length_um = 0.13
finger_width_um = 1.2
first_fingers = 5
second_fingers = 4
unit_cap_side_um = 56.6
shunt_units = 1
pair_units = 2
