# Two Icarus instances in one deck

Two d_cosim instances running Icarus in one ngspice deck crash it with a segmentation fault ('This VVP simulation has already run'), and Verilator beside Icarus does the same. The lock bench compiles one top that holds the logic top (`pll_logic_cosim`) and, where the divider is a stand-in, the divider stand-in too.
