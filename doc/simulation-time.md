# Simulation time

| Bench | typical | slow | fast |
|---|---|---|---|
| lock, whole bench | 20.7 | 20.5 | 45.4 |
| model | 11.0 | 11.9 | 13.7 |
| pfd_pump | 5.5 | 5.3 | 5.8 |
| divider | 2.6 | 3.1 | 2.7 |
| ring | 1.3 | 1.6 | 1.3 |
| dtc | 0.8 | 0.7 | 0.7 |
| pump_mismatch | 3.4 |  |  |
| logic | 5.0 |  |  |

The table gives CPU minutes of the clean-clone CI run of 58e5f9f (2026-12-22), each bench printing its own `cpu_s` while every bench shared the machine; vprop_noise prints none and takes seconds. That CI run took 3261 s of wall time and 10,486 CPU s on 8 cores, with the tests beside the sign-off run, which would be about 88 minutes on two cores (an estimate from the CPU seconds; no run on two cores was made). The lock bench's released loop ran at 5.81 and 5.62 CPU s a simulated ns at typical and slow at a 2.5 ps step, against 7.25 at typical before the repeated devices were merged (a run of the unchanged netlists on the same day). At fast the release run stopped with a time step too small 143.6 ns in and was repeated at 2.4 ps, which doubled the bench's cost there. Before the merge, in the CI run of ad97c92, the lock bench took 49.7, 56.1 and 51.2 CPU minutes, and CI 18,036 CPU s.

The step check of the loop deck (`tests/test_lock_step.py`) runs the held loop to its first REF_D edge (4 ns) at a 2.5 ps and a 1 ps maximum step, and fails where FB or REF_D edges differ by more than 0.5 ps or the ring period by more than 0.05 %. In the comparison that chose the step (the same check over a 17.5 ns held run, before it was shortened, on 2026-12-21), at 2.5 ps FB edges (timed from the ring edge that clocks them) agreed within 0.22 ps and REF_D edges within 0.09 ps, and the ring period was 0.036 % longer. A 3 ps step gave FB edges 0.56 ps off and a 0.057 % longer period and fails both criteria. The divider deck runs the ring with its loop loads for 2.5 ns at a 1 ps step and reads its clock over the last 1 ns, then takes the ring out of the circuit and clocks the divider from a source of the ring's measured PH0 swing, edges and period at a 3 ps step, all under gear, since under trap every start from zero aborted at fast. `tests/test_divider_step.py` runs the deck itself with a short schedule at 3 and 1.5 ps side by side, which put FB delays 0.28 ps and P delays 0.05 ps apart at typical under trap (2026-12-22), and fails where the ring's own step is over 1 ps.
