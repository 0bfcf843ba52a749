kind = "models"

[[corner]]
name = "typical"
params = {cwire = 1.5e-16}

[[corner]]
name = "slow"
params = {cwire = 1.5e-16}

[[spec]]
name = "output_high"
figure = "ring.f_high_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 8
max = 12
unit = "MHz"
