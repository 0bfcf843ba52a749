# Loop runs aborted on a source edge

Transient runs with the logic in d_cosim stopped with 'timestep too small' and a step near 2.5e-24 s, always on a breakpoint: a source edge or the stop time. In this ngspice build with XSPICE, breakpoints closer than `minbreak` are merged, and its default of ten times delmin is 2e-22 s at a 2 ps step. After about a thousand equal steps the time grid lies about 1e-21 s short of a source edge, so ngspice forces a step of that size, Newton fails on it and the run aborts. The stop time is never merged, so a stop time on the step grid aborts the same way. The logic bridge test deck aborted at its FB edge at 7 ns for this reason.

Every transient of the lock bench and of the bridge test now sets `.options minbreak=1e-16` and puts its stop time 0.35 of a step off the grid.
