# Code-dependent memory in the DTC

The code latches first reopened before the reset had pulled the ramp down, so a bank bit switched off with the ramp still high kept charge on its bottom plate. The delay then depended on the previous code by 1.1 ps at typical and 3.8 ps at slow. An RC delay of 80 kΩ into 10 fF (both scaled with the corner) and a NAND now reopen the latches about 0.5 ns after IN falls, and the memory is 0.08 ps or less.
