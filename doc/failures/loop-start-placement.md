# Release error off after the held run

The lock bench places the reference from a held run: FB in the settling run is expected to repeat the held run's FB, moved only by the VINT correction, and REF is delayed so that REF_D leads the release cycle's FB edge by 50 ps. In the first runs with a one-cycle release and the settling run started from the held run's node voltages, FB did not repeat.

At fast the ring's second edge came 23 ps later than in the held run, and the loop was released with 75.7 ps of error instead of 50. At slow the divider gave an extra FB edge 0.5 ns after the start, so every FB edge moved by about 470 ps. The loop was released with 541 ps of error, the PFD's 0.5 ns watchdog tripped on the first pulse, its kill latch held both pumps off with ARM high, and the error stayed near 420 ps to the end of the run.

The ring started from its balanced operating point, where the first cycles grow from the solver's rounding, and that rounding differs between two runs whose reference sources have different edges. The loop decks now hold PH0 low and PH4 high in the `.ic` line, so the ring leaves its operating point from a set state. Two held runs at slow that differed in VINT by 1.6 mV and in the reference delay then had their first ring edges 1.4 ps apart and their first FB edges 8.4 ps apart, against 7.0 ps expected from the VINT change. The placement also leaves out FB edges in the first 1.5 ns, and takes the DTC's delay at the release cycle's code from the held run itself where a REF edge saw that code.
