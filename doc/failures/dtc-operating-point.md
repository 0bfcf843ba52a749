# DTC bench with no operating point

With the kit cells and the DTC in one deck, gmin, source and transient stepping all failed. The DTC runs start from zero with `uic`. The first cycle already matches the settled cycles to 0.04 ps, so no warm-up cycle is needed.
