# Held run without an operating point at slow

A lock bench run at slow stopped before its first time point: under KLU dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice reported 'Timestep too small; initial timepoint'. The fits of that run had given BAL 8. Another run at slow, whose fits gave BAL 9, started normally. The same held deck, cut to a few steps, started under KLU with BAL 9 and failed with BAL 8, while the default sparse solver found the BAL 8 operating point through dynamic gmin stepping at once. KLU then started the BAL 8 deck directly when that operating point was given to it as `.nodeset` values.

The loop's operating point converges only through gmin stepping, so which codes fail depends on the path that stepping takes. The circuit was not changed for it.

The lock bench now repeats a held run that finds no operating point once. A run of 8 steps with the default solver writes its starting point, and the held run starts again under KLU with that point as `.nodeset`, since the default solver crawls through long loop runs. The bench prints `hold_start_repeats` and a note. A second failure fails the bench.

The same happened in the lock bench's fits at fast: the PFD-driven pump run of band 6 found no operating point with the default solver at a lock VINT of 0.32175 V, and found it at 0.32296 V, while the deck at 0.32175 V started at once under KLU or with another gmin. A block run that starts from its operating point and finds none is now repeated once with the other solver, with a note.
