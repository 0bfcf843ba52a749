# Two-run lock form no cheaper

The specification lets two runs stand in for the whole-loop lock run where that run would pass 30 minutes a corner: a settling run with the ring and divider as behavioural stand-ins fitted at the corner, and ten reference cycles on transistors started in lock. Both were built into the lock bench and run at typical and slow on a shared machine.

The settling run still cost 12 to 15 CPU s a simulated ns at a 2.5 ps step, against 13 to 33 for the whole loop in runs made at the same time. The ring and divider hold only a quarter of the loop's devices, and the PFD, both pumps, the DTC and the bias are evaluated at every time point whatever drives them. At typical the settling run also stopped on d_cosim time reversals ('time reversal in Icarus Shim VPI'), which the stand-in ring's smooth edges provoke when ngspice rejects a step after the logic has advanced. The ten transistor cycles counted right and corrected with the right sign, but a step fit over ten cycles with a 1 to 2 ps residual pattern gave an integral strength of 0.0001 to 0.002 a cycle, so the model comparison from them read 1088 %.

The lock bench therefore runs the whole loop on transistors for 42 cycles after the phase step at every corner, and fits the model comparison over those cycles. The stand-in loop remains as `benches/lock.py --standins`, which runs the same bench with the ring and divider replaced, for diagnosis.
