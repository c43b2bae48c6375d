[[spec]]
name = "conversion_gain"
figure = "tones.gain_db"
min = "-3 dB"
unit = "dB"
