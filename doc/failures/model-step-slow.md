# Negative integral strength in the model's step response at slow

The lock bench fits K, the integral strength a cycle, a static offset and the release frequency error to the 40 phase errors after a 50 ps step, once on the transistor loop and once on the real-number model started from the same presets. At slow the model's fit gave K 0.162, an integral strength of −0.0028 a cycle and an offset of −10.8 ps, and model_agreement read 134 %. The model's own static error before the step was +2.2 ps.

## Cause

The step fit has a second minimum. Over 40 cycles a loop with a negative integral strength, whose slow mode grows away from an offset of 10 to 20 ps, follows the tail of the true response to a fraction of a picosecond. The DTC's rounding pattern (3 to 4 ps peak to peak over the modulator's 20 cycles) then decides which of the two fits better. The model's response from the presets of the failing run gave the same figures (K 0.1618, −0.00275 a cycle, −10.78 ps). The negative fit remained with the step moved to 2 and 3 µs after the manual start (−0.0023 to −0.0027 a cycle), and it also appeared at typical with the model bench's typical parameters (−0.0029 a cycle). With the rounding pattern added to a charge-pump loop stepped in time (K 0.165, 0.004 a cycle), the fit went negative at about half of the pattern's phases.

Two smaller faults of the model's run were found on the way. The model started at the VINT that the transistor held run's correction had set, not at its own lock point. At slow it was also still settling when it was stepped 1 µs after its manual start: its slow pole lies near 0.97 a cycle, its error still walked 17 ppm over the 80 cycles before the step, and VINT still rose 11 µV in 100 ns. A drift of that size held at zero moves the fitted integral strength by about 2 %, so it did not cause the sign.

The model's blocks at slow show no dead zone or crossover near lock. The integral pump's charge is linear through zero error, with 9.37 µA for FB late and 9.76 µA for FB early at BAL 9, and its null lies at +2.25 ps. Band 14's ring table is monotonic, with κi 1.26 /V at the lock VINT.

## Fix

- The fit bounds the integral strength at zero and raises when a fit ends on a bound, because a negative integral strength is not a state of this loop.
- The model starts at the lock VINT of its own ring table and is stepped 3 µs after its manual start. Its error must drift less than 1 ppm between the two halves of the 80 cycles before the step, or the bench fails.
- The model runs a second time without the step, and its response is the difference of the two runs plus its static error before the step. The rounding pattern is the same in both runs and drops out, so the model's figures no longer depend on the pattern's phase at the step. The fit's residual on the model falls from 0.8 to 1.7 ps to 0.06 to 0.14 ps.

## Results

The model's fits come from the lock bench's block fits and presets at each corner (schematic block runs, real-number model). The typical and fast presets come from the lock bench as it stood during this work, whose ring runs differ from the failing run's, and their figures before the fix started from the preset VINT because their held runs were not made. The transistor figures come from the lock bench's whole transistor loop (schematic), at typical and fast from the failing run and at slow from a repeat with the failing run's presets, which gave the same figures.

| Corner | Model before: K, integral, offset | Model after: K, integral, offset | Transistor: K, integral |
|---|---|---|---|
| typical | 0.1585, 0.00701, +0.06 ps | 0.1617, 0.00668, −0.14 ps | 0.139, 0.0083 |
| slow | 0.1618, −0.00275, −10.78 ps | 0.1834, 0.00401, +2.01 ps | 0.1786, 0.00804 |
| fast | 0.1631, 0.00755, −0.96 ps | 0.1625, 0.00757, −0.94 ps | 0.124, 0.0081 |

The model's integral strength after the fix agrees with its block values, Ii·κi·T/Ci, within 5 % (0.00673 at typical and 0.00419 at slow).

## Open at slow

At slow the model's integral strength is half of the transistor fit's, so model_agreement reads 50 %. The transistor fit depends on the release frequency error that it holds: 0.0100, 0.0090, 0.0080 and 0.0071 a cycle with 0, 100, 198 and 300 ppm held, and 0.0152 with the error free (−437 ppm). The ring was still settling when the loop was released, since the held run's ring frequency at fixed VINT rose 48 ppm between its last two 4 ns windows. When the release frequency error may settle over 2 to 3 cycles, the transistor response fits equally well (1.72 to 1.77 ps rms) with any integral strength from 0.003 to 0.008 a cycle. An integral strength of 0.004 then needs the error to rise by about 700 ppm, far beyond the held run's trend, so the transistor loop's integral action is probably stronger than the model's.

The integral pump does not explain it. Driven by the PFD at the lock point, its incremental current is 9.7 µA over ±5 ps, 9.0 µA over ±20 ps and 8.7 µA over ±50 ps. An unmodelled proportional filter would need an Rp·Cp of about 8 ns, against the 4.0 ns fitted, to double the fitted integral strength. A transistor release from a settled ring is needed before the difference can be placed.
