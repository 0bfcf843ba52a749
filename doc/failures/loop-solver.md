# Loop decks need KLU and a node shunt

ngspice here uses SPARSE 1.3 by default, which gave a NaN operating point with two kit buffers and crawled through the start of decks with several extracted buffers. The loop's operating point is singular inside the kit buffers even with KLU, so every loop run starts from zero with `uic`. KLU then stops with a time step too small in the ring, bias and DTC unless every node has a 1 GΩ shunt (`rshunt=1e9`), whose 0.35 nA moves VINT by less than 10 µV in a run. The loop decks use KLU with that shunt, and the ring decks keep SPARSE.
