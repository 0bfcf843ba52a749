# Whole transistor loop too slow to simulate

The first whole-loop runs took 250 to 300 CPU s a simulated ns at typical and up to 917 s at slow, so the 200 ns lock run would have taken 15 hours. Device evaluation is most of the cost, and the count of Newton iterations a time point set it. The kit's buffer cells at the logic interface (on P, CODE, HOLD, PEN and REF) are extracted netlists with milliohm resistors, and each one cost about 15 Newton iterations a time point.

The logic's bridges and the bench sources now drive the blocks through `driver` (`benches/driver.sp`), two inverters of kit devices with a wire load, and loop runs use a 2 ps maximum step. Timed over 20 ns of the held whole loop with the logic in d_cosim, four runs sharing eight cores, this gave 11.3 CPU s a simulated ns at typical, 11.0 at slow and 11.4 at fast. Loop runs now use a 2.5 ps maximum step, the largest that holds FB and REF_D edges within 0.5 ps and the ring period within 0.05 % of a 1 ps run (`tests/test_lock_step.py`). In a 5.4 ns held run on a loaded machine it cost 119 CPU s against 154 s at 2 ps.
