# Whole transistor loop too slow to simulate

The whole loop on transistors (654 BSIM-CMG devices in the blocks, plus 14 extracted kit buffers) took 274 CPU s for its first 1.1 ns at typical, about 250 to 300 s a simulated ns, against about 15 s a ns expected from the device count. At that rate the 200 ns lock run needs about 15 hours and ten reference cycles about 4 hours. Timed one block at a time in the first ns, with stand-ins for the rest, the bias cost 42 s, the divider 17 s, the PFD 14 s, the ring 12 s and the DTC 11 s. The extracted kit buffers on P and CODE cost about 0.5 s a ns each and force KLU. The lock bench therefore times one nanosecond of the whole loop and stops without a phase error when neither form of the lock run fits 30 minutes. The fix is open: a bias that starts from its operating point, lighter buffers at the logic's outputs, and solver settings for the whole loop are the first candidates.
