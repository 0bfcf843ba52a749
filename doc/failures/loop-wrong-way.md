# Wrong-way correction with transistor PFD and pumps

In a 36 ns run with the ring and divider as stand-ins and every other block as transistors, started with REF_D leading FB by 62 ps, FB led REF_D by about 80 ps after the first cycle and FB's lead grew to 92 ps. At each FB edge VPROP dipped by 2.2 mV and VINT fell by 35 µV, so the loop raised the frequency. That equals about 35 ps of net UP, close to the PFD's reset overlap alone, which points at a DN path that does not act (the PFD's DN output or the pumps' DN switches). UP and DN were not saved in that run, so the faulty block is not known. The all-stand-in loop locks with the same wiring, so the signs of UP, VINT and VPROP in the deck are right.

The cause was found by reading the cells against the stand-ins. The transistor pumps source current into their output on UP, as a conventional pump does, while the ring runs faster as its header gates fall, and the pump stand-ins had been written with UP sinking. The loop with transistor pumps was therefore a positive-feedback loop. `pll_core` now drives the pumps' UP input from the PFD's DN output and their DN input from UP, and the stand-ins source on UP like the cells, so the stand-in loop and the transistor loop share one sign.
