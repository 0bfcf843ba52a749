# Reference stop while locking

The logic bench stops the reference for 10 µs in every sequencer state and requires loss of reference to be flagged within 8 reference periods of the stop. On the typical fit, a stop in the locking state was flagged after 8.2 periods.

## Cause

ARM is low while locking, because the first phase errors are long enough to trip the PFD's 0.5 ns watchdog. When the reference stops, the next FB edge sets DN and nothing resets it. Both pumps then run unwatched, and within a few cycles VPROP rises by about Ip·Rp (0.2 V) and VINT ramps at Ip/Ci (1 mV/ns), so FB slows by up to about 20 %. The reference monitor counts its timeout in FB cycles, so a slower FB stretched the 5-cycle timeout past the limit. In the locked state ARM is high, the watchdog stops both pumps within 0.5 ns, and the flag came after 6.7 periods.

## Fix

`ref_monitor` takes ARM as an input. While ARM is low in the closed-loop states, loss is flagged after 3 FB cycles without a reference toggle instead of 5. The toggle changes every 2 FB cycles in lock, so the shorter timeout still passes an FB up to 1.5 times the reference. The locking state is entered after a band search, a gain count, a hold or a loss of lock, with VINT preset, held or near its locked value, so FB is far closer to the reference than that. The armed states and the counting states keep their timeouts of 5 and 16 cycles.

The last toggle comes 1 or 2 reference periods before the stop, and the flag follows it by 5.5 FB cycles (2.5 in the synchroniser and 3 of timeout). With FB 25 % slow this is at most 5.9 reference periods after the stop.

| Case | Before | After |
|---|---|---|
| Stop while locking, loss flagged | 8.2 periods | 5.6 periods |
| Stop while locked, loss flagged | 6.7 periods | 6.7 periods |
| Stop while locking, output at the return | −8.5 % | −6.3 % |

The figures come from the logic bench on the typical fit, with the PFD's 0.25 ns limit on proportional pulses and its trip output wired to the logic in the after column. The output still moves by about 6 % for a stop while locking, because the integral pump runs until the hold. The loop relocks in the same band after the return. A stop while locked or calibrating moves the output by less than 0.1 %, because ARM is high there.

## Verification

`ref_monitor_tb` stops the reference four times with ARM low while FB runs 25 % slow, and requires the flag within 6 periods. The timeout of 5 cycles misses that check. The same testbench runs FB 26 % and 45 % high and 20 % low with ARM low and requires no flag. The logic bench passes all 19 cases on the typical fit, and the model bench's loss runs in lock still give 6.7 periods.
