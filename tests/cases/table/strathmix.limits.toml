kind = "models"

[[spec]]
name = "gain_60"
figure = "conv.gain_60_db"
min = 4
unit = "dB"
about = "Conversion gain at 60 GHz"

[[spec]]
name = "leakage"
figure = "leak.p2lo_dbm"
max = -40
unit = "dBm"
about = "2LO power at the RF port"
samples = 3

[[spec]]
name = "droop"
figure = "ifbw.droop_db"
min = -3
max = 3
unit = "dB"
about = "IF response"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
min = -1
max = 1
unit = "dB"
about = "Model gain error"
