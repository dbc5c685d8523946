kind = "analog"

[[spec]]
name = "core_gain_60"
figure = "conv.gain_60_db"
min = 4
unit = "dB"
about = "Conversion gain, core drawn"
