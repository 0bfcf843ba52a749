# Ring runs stopped at a 3 ps step

With the model bench's ring runs at a 3 ps step, the first run of four rings at the fast corner stopped 0.14 ns in with a time step too small at a ring's enable inverter (`xring0.enb`), while the rings started from zero. The same deck ran through at 2 and 2.5 ps. Against a 1 ps run, 2.5 ps moves the frequencies by 0.04 % and kappa_i and kappa_p by 0.01 %, and 3 ps moves them by 0.07 % and 0.12 %.

The ring runs now use 2.5 ps, and a run that stops is repeated once at 1 ps with a note in the bench's output, so that one stop does not end the bench.
