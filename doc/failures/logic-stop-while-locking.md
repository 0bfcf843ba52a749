# Reference stop while locking

The logic bench stops the reference for 10 µs in every sequencer state. On the typical fit, a stop in the locking state was flagged 8.2 reference periods after the stop, against 8 in the locked state's row, and the output moved about −7 % before the hold.

ARM is low while locking, because the first phase errors are long enough to trip the PFD's 0.5 ns watchdog. With the reference stopped, the PFD therefore holds one pump command on, the integral pump runs unwatched, and FB slows. The reference monitor times out after 5 FB cycles, so a slower FB stretches the time to the flag. In the locked state ARM is high, the watchdog stops the pumps within 0.5 ns, and the flag comes after 6.7 periods.

Not mended yet. A fix must bound the integral pump while locking without tripping on the large early errors, for example an ARM raised once lock_detect sees the first intervals of 4 FB cycles. The case stays in the logic bench as a failing case, and logic_bench stands in `signoff/pending`.
