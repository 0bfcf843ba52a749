# Forced proportional pump left on by a stopped reference

With the reference stopped for 10 µs during the gain count, the output ran 19 % slow (307.5 ps against 249.2 ps) for the whole stop, while the loop held. The mean frequency over the gap showed it too, but the bench had judged the hold only in the closed-loop states.

## Cause

For the gain count, `ref_window` drives the proportional pump's UP or DN switch while REF is high, with enables that change on REF's falling edge so the switch cannot glitch. The bench stops the reference on a falling edge, which leaves REF high. The enable then never sees another falling edge, so the switch stayed on after the sequencer held, and VPROP went to a full Ip·Rp from VPM instead of half of it for half of each cycle.

## Fix

The forced switch is also gated by the sequencer's own drive, which rises before and falls after the reference-side enable in every count, so a count's pulses are unchanged. Once loss is flagged, the sequencer drops its drive in HOLD, the switch opens on the next FB cycle, and VPROP settles to VPM with Rp·Cp (3 ns). The output is then within 2 % of the channel about 20 ns after the flag and 0.64 % above it at the return.

## Verification

`pll_seq_tb` stops the reference high inside a gain count window and requires both switches off once loss is flagged. The previous `ref_window` fails that check. The logic bench judges a stop in the gain count on every single output period from six reference periods after the flag, against the channel.
