# Output while the reference stops during locking

The logic bench's output period monitor shows that a reference stop in the locking state of a cold start moves single output periods from 247.0 to 317.4 ps on the typical fit, where the channel's period is 249.2 ps, so the output runs up to about 21 % slow. The mean frequency over the stop hides most of this.

## Cause

ARM is low while locking, so the PFD's watchdog does not stop the pumps, and both run unwatched for the 4 to 6 reference periods until loss is flagged (see the note on the reference stop while locking). VPROP moves by about Ip·Rp in that time and then relaxes to VPM, and VINT keeps the step that the integral pump made.

## Status

Not fixed. The bench does not judge the hold for a stop in the locking state before the first lock, because the output gate is still closed there. A relock after a loss of lock in the locked state runs with the gate open and would see the same move, and no bench case stops the reference during such a relock yet.
