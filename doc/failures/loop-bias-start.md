# Loop released before the bias had settled

Loop runs started from zero (`uic`) left the bias reference line IBN near 0.25 V, a third of its current, for about 150 ns. A loop released within the first 20 ns therefore ran with a third of its pump current and a third of its gain.

Loop runs now start from the operating point. The `.ic` values on VINT and VPROP hold in the operating point, which converges only through source stepping, after gmin stepping fails with singular-matrix warnings on internal device nodes. The runner accepts those warnings only when the log shows that the operating point was found, and the lock bench compares IBN and IBP at release with the bias block's own operating point at that corner and fails when either is more than 1 % off.
