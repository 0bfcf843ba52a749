# Pump benches without an operating point

Once the integral pump's VINT follower and the VPM precharge came in, ngspice found no operating point for the pfd_pump bench at typical and fast and for some pump_mismatch seeds. Gmin and source stepping failed, and ngspice named the output of the bias's EN inverter. The start was sensitive to a degree that shows a hard Newton start, not a missing solution: a guess of 0.338 V for VINT and the follower's output failed at fast where 0.34 and 0.36 V converged to the same point, and a 1 TΩ shunt on every node rescued one seed and broke another.

Both benches now give VINT and the follower's output a guess near VMID and try a short list of starts in turn (`pllsim.ngspice.run_first_start`), stopping at the first that converges and at any other failure. The circuits were not changed for it, and whether a real start-up of the follower and precharge can settle elsewhere has not been checked by a start-up transient.
