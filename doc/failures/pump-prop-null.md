# Proportional pump's null far from the integral pump's

With the proportional pump on its own steering, the PFD and proportional pump delivered no net charge into Rp and Cp at a REF_D-to-FB offset of −6.83 ps at typical, while the integral pump's null sat at +0.17 ps (pfd_pump bench, 2026-12-22, schematic). In the locked loop the two nulls pull against each other, so every cycle carries a steady proportional kick of K times their gap, and the transistor loop's step response after release reads as a larger integral strength than the model's.

The proportional pump still switched its output and dump devices in the order that the integral pump's dump-order fix had removed (`doc/failures/pump-dump-order.md`), and an older comment claimed that both switches change together.

The proportional pump now has the integral pump's switch section at twice its current: a NAND2 of the pulse and the allow signal formed from EN, CUT, FUP and FDN, then an inverter and a pass gate side by side, with the dump switch first at both edges. The PFD's proportional output drivers went from 3 to 6 fins for the larger NAND input. The same bench put the proportional null at −0.43, −1.07 and +0.16 ps at typical, slow and fast, and the integral null at +0.15, −0.17 and +0.63 ps (`signoff sim signoff/pll.toml pfd_pump`, 2026-12-22, before the VINT follower of the integral pump).
