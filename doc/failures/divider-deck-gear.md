# Divider deck aborting at fast under trap

After the PFD's proportional output drivers grew from 3 to 6 fins, every start from zero of the divider deck at fast aborted 66 ps in with a time step too small, after singular-matrix warnings at the PFD's watchdog capacitor. The PFD is in the deck only as FB's load. A shunt on every node, a larger gmin, the default solver and other steps near 1 ps all aborted at the same instant, and the deck without the PFD passed.

The deck now runs under gear. At fast that moved the clock frequency by 0.17 % and the FB delay by 0.17 ps against the last trap run (2026-12-22, schematic), and every ratio still divides correctly at every corner in the CI run of 58e5f9f.
