# Ring bench stopped on a small time step

ngspice stopped with 'timestep too small' in two places. PWL breakpoints that fell between whole picoseconds were moved onto whole picoseconds, and the start from the operating point was fixed with `.options rshunt=1e12` in the bench.
