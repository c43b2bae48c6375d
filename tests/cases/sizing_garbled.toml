kit = "sg13g2"

[mixer
length_um = 0.13
