# test input: the sg13g2 sizing with one fault
kit = "sg13g2"

[mixer]
length_um = 0.13
finger_width_um = 0.85
first_fingers = 6
second_fingers = 4
unit_cap_side_um = 39.5
shunt_units = 1
pair_units = 4

[drivers]
length_um = 0.13
nmos_um = [0.5, -1.83]
pmos_um = [1, 3.66]
nmos_fingers = [1, 2]
pmos_fingers = [1, 3]

[match]
source_ohm = 50
inductance_nh = 14.5965
capacitance_ff = 257.55

[predicted]
branch_ohm_tt = 175.2
node_pf_tt = 21.13
time_constant_ns_tt = 54.02
gain_db_tt = 5.369
s11_db_tt = -129.9
suppression_db_worst = 21.53
droop_db_worst = 0.08851
switch_gates_mw = 0.2495
drivers_mw = 0.1938
wiring_allowance_mw = 0.1405
divider_allowance_mw = 0.3
lo_power_mw = 0.8839
capacitor_area_um2 = 1.872e+04
