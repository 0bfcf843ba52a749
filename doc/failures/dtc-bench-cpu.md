# DTC bench CPU time

The first bench took 9 minutes of CPU a corner, mostly in ten extracted BUFx4 cells, warm-up cycles and extra trim cycles. The code bits are now driven through kit INVx2 cells from inverted sources, the sweep uses 9 codes, TRIM is checked at 3 only, and there is no warm-up cycle.
