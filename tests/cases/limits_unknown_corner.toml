[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 10.0
corners = ["typical"]
