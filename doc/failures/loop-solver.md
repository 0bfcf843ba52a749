# Loop decks need KLU and a node shunt

ngspice here uses SPARSE 1.3 by default, which gave a NaN operating point with two kit buffers and crawled through long loop runs, at up to 32 iterations a point. Loop decks use KLU. Every node also has a 1 GΩ shunt (`rshunt=1e9`), whose 0.35 nA moves VINT by less than 10 µV in a run. Without it the whole loop's operating point fails, with gmin and source stepping and the transient operating point all failing. The ring decks keep SPARSE.
