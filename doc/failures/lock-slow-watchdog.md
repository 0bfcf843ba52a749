# Watchdog tripping at release at slow

With the repaired pumps and bias, the lock bench at slow carried its held part on into the release (KLU found its operating point there for the first time). The PFD's watchdog tripped 38 ps after ARM rose at release, with no REF_D or FB edge between, and held both pumps off for the rest of the run, so VINT and VPROP did not move, the phase error stayed at 65.7 ps, and the bench stopped in its 30-cycle fit (CI run of 58e5f9f). Typical and fast released cleanly.

A trip that soon after arming means that one of the PFD's flops was already set when ARM rose. The PFD's state through the held part at slow has not been traced, and no fix is in place (lock_corners in `signoff/pending`).
