# Carried lock session at slow never corrected

In the CI run of 61aeed9 the lock bench at slow found no operating point for the held part under KLU, started the session again from the default solver's operating point, and carried it on into the release as planned. The release was placed right (51.4 ps of phase error against 50 asked, the release frequency error within 1 ppm of the VINT step asked), but the watchdog tripped once after release, the first correction moved the error by only 0.31 ps, and the loop sat at a static error of +59.3 ps for the 40 cycles. The step fit then ended on its bound with K at zero, so the bench stopped without `step_error_pct`, and lock_corners had no value at slow. Typical and fast, which started under KLU, locked in the same run (5.84 and 6.89 ps).

## Cause

Not found. The same fits and presets at slow, with the held and release runs made apart and the held run started from the default solver's operating point, locked at 3.43 ps in a working run (`build/runs/lockfit-lock-slow`, 2026-12-21). The carried start differs in that the default solver's operating point enters the session as a `.nodeset` ahead of the pauses and the in-place alters of the reference source, HOLD, PEN and ARM, so a PFD or watchdog state left by that start is the first place to look. The transient of the failing run was not kept.

## Fix

A held part that finds no operating point under KLU is no longer carried on. The session is given up and the held and release runs are made apart, as they were before the carried form. At slow this costs the held part a second time (about 5 CPU minutes).
