kit = "sg13g2"
lengths_um = [0.13, 0.2
