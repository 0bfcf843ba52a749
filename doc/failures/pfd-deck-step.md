# PFD deck aborting at a 2 ps step

As a plain deck the PFD bench can no longer rerun a failed run at a finer step. At a 2 ps maximum step the proportional limit run aborted with a time step too small at an FB edge, and at 1.9998 ps the fast corner's sweep ran into runaway Newton retries. At 1.9997 ps every run passed at the three corners, and the figures moved by at most 0.08 ps from the command bench's (2026-12-22, schematic). A step at which one run aborts voids the bench, which then gives no figure.
