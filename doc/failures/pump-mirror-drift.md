# Proportional gain drifted over corners

At l = 40 nm a mirror's current moves about 35 % per volt of drain voltage in these models, and a longer channel does not help. Over the four trim stages this moved Ip·Rp by -12 to +9 % and compressed one trim step to 1.9 %. Every internal mirror and output is self-cascoded with a 4x slvt device on top, which holds Ip·Rp within ±1.4 % of its rscale sensitivity.
