kind = "models"

[[corner]]
name = "tt"
vdd = 1.8

[[spec]]
name = "fast_transitions"
figure = "ramp_fast.worst_error_lsb"
max = 0.4
unit = "LSB"

[[spec]]
name = "chain_gain"
figure = "chain_gain.gain"
min = 100
unit = "V/V"
corners = ["tt"]
reason = "one corner"

[[spec]]
name = "stretch"
figure = "ramp_fast.worst_error_lsb"
max = 0.3
stretch = true
unit = "LSB"
