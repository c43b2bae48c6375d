[[spec]]
name = "s11"
figure = "tones.s11_db"
unit = "dB"
