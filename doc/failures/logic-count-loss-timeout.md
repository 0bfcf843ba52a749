# Loss of reference in the counting states

The logic bench stops the reference for 10 µs in every sequencer state. In the band count, the gain count and the gain trim, loss was flagged 14.7, 22.1 and 16.9 reference periods after the stop, against the specification's 8.

## Cause

`ref_monitor` flags a stop once no reference toggle (one every 2 reference periods) has been seen for a number of FB cycles. In the counting states that number was a fixed 16 cycles, because FB runs there at the trial band's frequency over the search ratio and not at the reference. At the typical fit FB runs at 0.65 to 2.4 times the reference in a band count (band 8 at VMID is 2.94 GHz, band 15 is 7.07 GHz), so 16 cycles of a slow FB took far longer than 8 periods.

A first repair took the counting timeout from the FB cycles of the last two toggle intervals, 1.5 times the widest and one cycle. It flagged a false loss at 0.74 µs in every cold start near 4 GHz, when the search raised band 8 to band 12 and FB ran 1.52 times faster at once. The synchroniser's delay shrinks with the faster FB, so the interval after the raise also looks short, and the next full interval then ran past the timeout.

## Fix

The counting timeout is the widest of the last two toggle intervals, counted in FB cycles in every state, and half as much again, rounded up. It is two cycles longer while a raised band settles, until three toggles have been seen in the new band. `ref_monitor` takes the band for this. The closed-loop timeouts of 5 cycles (ARM high) and 3 (ARM low) are unchanged.

| Stop in | Before | After |
|---|---|---|
| band count | 14.7 periods | 4.9 periods |
| gain count | 22.1 periods | 6.0 periods |
| gain trim | 16.9 periods | 5.9 periods |

Both columns come from the logic bench on the same typical fit. The refits of the typical parameters that followed gave 5.0, 5.2 to 5.7 and 4.2 to 4.7 periods.

## Verification

`ref_monitor_tb` counts with FB from 3.5 to 0.67 times the reference and stops the reference six times at each rate, moves FB by a third between two toggles, raises the band by four steps with FB 1.52 times faster from band 8 at 0.65 to 1.08 times the reference, and stops the reference within 24 ns after a raise of four bands, a raise of one band near the channel and a fall of four bands. Every stop is flagged within 6.9 periods and no loss is flagged with the reference running. A run of the same testbench with ten times as many stops and raises gave 7.0 periods at worst. The fixed timeout misses 90 of its checks. `pll_seq_tb` requires its band-count and gain-count stops to be flagged within 8 periods, which the fixed timeout missed at 14.5 and 15.3 periods.

The limit holds for FB down to about 0.6 times the reference (7 ns FB gave 8.2 periods). A stop within three toggles of a one-band raise with FB at 0.65 to 0.75 times the reference was flagged after up to 9.9 periods in a scratch run of the testbench. The search raises the band by one step only from a band next to the channel, where FB runs at about 0.9 to 1.1 times the reference, so neither case arises in the search at the typical fit.
