# rows for the datasheet tests
[[corner]]
name = "tt_027C_1v80"

[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 50
unit   = "dB"
at     = {temp = [-40, 125]}

[[spec]]
name    = "noise"
figure  = "model.noise_dbc"
max     = -110
unit    = "dBc/Hz"
stretch = true

[[spec]]
name   = "ratio"
figure = "divider.ratio"
min    = 15.95
max    = 16.05
