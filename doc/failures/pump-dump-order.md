# Integral pump short of UP charge at slow

With BAL at code 8, the PFD and integral pump delivered no net charge at a REF_D-to-FB offset of −2.12 ps at slow, against the ±2 ps of the project row pfd_pump_zero (−0.99 ps at typical, −0.04 ps at fast). The PFD's UP and DN pulses differed by less than 0.5 ps and the switch gates of the two paths by less than 0.4 ps, yet the UP path delivered about 3.3 ps less charge than its gate pulse at slow and the DN path none less.

In each path the pass gate is faster than the inverter by 3 to 6 ps. The UP path takes its output gate from the pass gate and its dump gate from the inverter, so its output switch opened before its dump switch closed, and the source's charge for that gap was left on its node (up_source rose by 60 mV at slow) and went to VMID. The DN path takes its dump gate from the pass gate, so its gap came as the output switch closed, and that charge was paid back through the output.

The UP path's pass gate is now one long fin a side instead of two short fins, so its dump switch moves first at both edges, as the DN path's does.

With the ring's header on VINT and VPROP and VINT floating on Ci, the pfd_pump bench now puts the zero crossing at +0.17, −0.25 and +0.65 ps at typical, slow and fast, where the same bench gave −1.63 ps at slow before the change.
