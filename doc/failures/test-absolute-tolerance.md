# Absolute tolerance of pytest.approx on times and charges

pytest.approx takes the larger of its relative tolerance and an absolute one of 1e-12, also when only `rel` is given. On values in seconds that is 1 ps, and on charges 1 pC. Of the 85 asserts on times and charges, 13 still passed with the expected value doubled or halved, among them the pfd_pump charges of 0.4 to 0.8 fC and the sampler offset of −0.5 ps.

Every such assert now gives `abs=` no larger than its relative tolerance on its smallest value (1e-18 to 1e-10 s for times, 0.01 fC for charges), or 2 fs where the value comes from the model's 1 fs time grid. A doubled and a halved expected value were then tried at every assert on a value below 1e-4, and none passed.
