[[spec]]
name = "iq_phase_error"
figure = "quadrature.phase_error_deg"
min = -3.0
max = 3.0
statistic = "6sigma"
