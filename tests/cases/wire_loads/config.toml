[[spec]]
name = "pfd_pump_zero"
figure = "pfd_pump.zero_crossing_ps"
min = -2
max = 2
unit = "ps"
