# Loop operating point diverged with ARM driven

With ARM driven by the bench (a source through 200 Ω and `driver`, low until release) instead of tied to VSS inside the core's port list, the held loop's operating point failed at the typical corner. Gmin stepping and source stepping both failed, and the transient operating point stopped with 'timestep too small'. The last Newton iterate had ARM, the PFD's kill latch (`kill`, `killb`), the watchdog timer node and IBN all beyond 1e40 V. The same deck converged through source stepping with ARM tied to VSS, and failed again with ARM on its own node through 200 Ω alone, or with `.ic v(arm)=0`, or with more gmin and source steps.

Giving the kill latch its cleared state in the `.ic` line (`kill` at 0 and `killb` at VDD, the state it holds while ARM is low) let that deck converge through source stepping. It did not make the operating point reliable. In the first lock runs with it, the held run converged at every corner, but the settling run at typical, which differs from the held run only in its release VINT (0.48 mV lower) and in the reference source's delay, failed in the same way, with every node of the bias block at NaN.

The held run now writes every node voltage at its start to a binary raw file, and the settling run gives them to ngspice as `.nodeset` values, leaving out VINT and VPROP (which its `.ic` line sets) and the devices' internal nodes. Its operating point then converges without gmin or source stepping, in about half the CPU time of the held run's. The held run's own operating point still depends on stepping, and can still fail.
