# Held run without an operating point at slow

A lock bench run at slow stopped before its first time point: under KLU dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice reported 'Timestep too small; initial timepoint'. The fits of that run had given BAL 8. Another run at slow, whose fits gave BAL 9, started normally. The same held deck, cut to a few steps, started under KLU with BAL 9 and failed with BAL 8, while the default sparse solver found the BAL 8 operating point through dynamic gmin stepping at once. KLU then started the BAL 8 deck directly when that operating point was given to it as `.nodeset` values.

The loop's operating point converges only through gmin stepping, so which codes fail depends on the path that stepping takes. The circuit was not changed for it.

The lock bench now repeats a held run that finds no operating point once. A run of 8 steps with the default solver writes its starting point, and the held run starts again under KLU with that point as `.nodeset`, since the default solver crawls through long loop runs. The bench prints `hold_start_repeats` and a note. A second failure fails the bench.
