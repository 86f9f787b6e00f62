kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vdd_lv = 1.2 }

[[spec]]
name = "window"
figure = "hysteresis.window_mv"
min = 8
max = 18
unit = "mV"
at = { ramp = ["1u", "1m"] }
about = "Window # with a hash and \"quotes\""  # trailing comment

[[spec]]
name = "delay"
figure = "comp_delay.delay_ns"
max = 4.0e1
unit = "ns"
stretch = true
corners = ["tt", "slow"]
