# Simulation time

| Bench | typical | slow | fast |
|---|---|---|---|
| lock, whole bench (fits, held part, release) | 49.7 (5.1, 3.4, 41.1) | 56.1 (5.9, 5.8, 43.3) | 51.2 (5.7, 3.4, 42.0) |
| model, whole bench (fits) | 18.0 (13.3) | 20.7 (16.0) | 20.3 (15.9) |
| pfd_pump | 10.1 | 10.4 | 10.5 |
| divider | 3.9 | 4.7 | 4.5 |
| ring | 2.5 | 2.9 | 2.3 |
| dtc | 1.6 | 1.7 | 1.6 |
| pump_mismatch | 4.1 | | |
| logic | 7.1 | | |

The table gives CPU minutes from the CI run of ad97c92, where every bench shared the machine, each bench printing its own `cpu_s`. The benches took 17,038 CPU s of the run's 18,036, and the tests, the build and the logic fault's rerun the rest. The lock bench's loop ran at 15.1, 19.9 and 15.3 CPU s a simulated ns held and 15.0, 15.8 and 15.4 released at a 2.5 ps step, with d_cosim in every loop deck, so the release run of 164 ns is four fifths of the bench. At slow the held and release runs were made apart, since KLU found no operating point for the held part. The lock bench still takes nearly twice the 30 CPU minutes a corner that the specification allows a one-run lock. Two two-run forms were built and run and were no cheaper: stand-ins for the ring and divider at a 2.5 ps step (`doc/failures/lock-two-run.md`), and a settling run with the ring as a digital oscillator and no ring-frequency node, whose step the transistor PFD's edges hold at 3 ps or less, 20 to 26 CPU minutes for the settling run alone (scratch decks at typical, 2026-12-22, same note). That CI run took 3955 s of wall time on 8 cores and 18,036 CPU s, with the tests beside the sign-off run. On a machine with two cores it would need about 150 minutes (154 for the 18,523 CPU s of the CI run of c6eb8a3) against its limit of 120 (case ci_two_cores in `signoff/pending`); this is an estimate from the CPU seconds, and no run on two cores was made.

The step check of the loop deck (`tests/test_lock_step.py`) runs the held loop to its first REF_D edge (4 ns) at a 2.5 ps and a 1 ps maximum step, and fails where FB or REF_D edges differ by more than 0.5 ps or the ring period by more than 0.05 %. In the comparison that chose the step (the same check over a 17.5 ns held run, before it was shortened, on 2026-12-21), at 2.5 ps FB edges (timed from the ring edge that clocks them) agreed within 0.22 ps and REF_D edges within 0.09 ps, and the ring period was 0.036 % longer. A 3 ps step gave FB edges 0.56 ps off and a 0.057 % longer period and fails both criteria. The divider bench runs the ring with its loop loads for 2.5 ns at a 1 ps step and reads its clock over the last 1 ns, then clocks the divider from a source of the ring's measured PH0 swing, edges and period at a 3 ps step. At 3 ps its FB delays agreed within 0.41 ps at typical and 0.43 ps at fast with a 1.5 ps run. `tests/test_divider_step.py` repeats the typical comparison with a short schedule from a source of the ring's typical clock (the divider bench's ring run of 2026-12-21), and fails where the ring's own step is over 1 ps.
