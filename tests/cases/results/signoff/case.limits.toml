kind = "models"

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 90
unit = "dB"
about = "Open-loop gain"

[[spec]]
name = "heavy_gain"
figure = "loop_heavy.gain_db"
min = 90
unit = "dB"
about = "Open-loop gain, heavy range"

[[spec]]
name = "noise"
figure = "noise.vn_1k_nv"
max = 150
unit = "nV/rtHz"
about = "Input noise at 1 kHz"
stretch = true
