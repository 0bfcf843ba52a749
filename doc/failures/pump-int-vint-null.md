# Integral pump's null moving with VINT

The integral pump's steering nodes idled at VMID, so the charge that moved between them at each pulse depended on VINT − VMID. In a copy of the pfd_pump bench with VINT set 60 mV either side of VMID, the null moved by −0.20 ps/mV at typical and −0.26 ps/mV at slow (2026-12-22, schematic), and at the 4.5 GHz channel's lock VINT at slow (band 15, 0.366 V) it reached −16.8 ps.

The idle currents now return into a unity-gain follower of VINT, whose input pair and degenerated load are eight units a side. The first follower had no capacitor on the dump node, and its output moved during each pulse, so the pump lost about a quarter of its charge per ps of offset and the null at VMID moved to −1.56 ps at typical. A 5 pF capacitor on the dump node is now the follower's dominant pole.

With the follower, the same copy of the bench gave +0.001 ps/mV at typical and −0.007 ps/mV at slow, with the null at 0.45 to 0.59 ps at typical and −0.27 to 0.54 ps at slow over the ±60 mV. Its offset under the mismatch draw moves the null by about 0.3 ps/mV, which BAL must absorb.
