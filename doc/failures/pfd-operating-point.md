# PFD bench with no operating point

The kit DFFHQNx1 alone fails the operating point with D high and CLK low, and the PFD with a kit buffer on REF_D gives NaN. The bench starts with `uic` and initial conditions that hold the sampler output low, ignores edges before 0.5 ns, and uses `.options klu`, which cut a test window from 28 s to 5 s.
