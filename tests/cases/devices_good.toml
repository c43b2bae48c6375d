kit = "sg13g2"
lengths_um = [0.13, 0.2]
finger_widths_um = [1.2, 2.4]
vgs = [1.1, 1.2]

[tt]
vdd = 1.2
[tt.nmos]
ron_ohm_um = [[[720, 700], [715, 695]], [[900, 880], [900, 880]]]
gate_ff_um = [[1.49, 1.49], [2.1, 2.1]]
drain_ff_um = [[0.66, 0.66], [0.66, 0.66]]

[tt.pmos]
ron_ohm_um = [[[2000, 1900], [2000, 1900]], [[2500, 2400], [2500, 2400]]]
gate_ff_um = [[1.3, 1.3], [2.0, 2.0]]
drain_ff_um = [[0.55, 0.55], [0.55, 0.55]]
[tt.capacitor]
area_ff_um2 = 1.5
perimeter_ff_um = 0.04
