[[spec]]
name = "window"
figure = "hysteresis.window_mv"
min 8
max = 18
