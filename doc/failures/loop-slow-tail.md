# Lock at slow still off after 200 ns

Released with REF_D 53.7 ps ahead of FB, the whole transistor loop at slow crossed zero about 35 ns later and then undershot to about −22 ps, where it was still recovering at the end of the 200 ns run. In the `signoff run` of `.ci/run` its phase error over the last 20 reference cycles was 16.9 ps (mean −16.6 ps), against 7.1 ps at typical and 3.1 ps at fast. Every division cycle counted right, and IBN and IBP at release equalled the bias block's own operating point.

The tail is the integral path's. During the first correction the integral pump gathers charge in proportion to the start error, and the proportional path then holds FB early until the integral pump has taken that charge back, with a time constant of about 1/(2π·fz), near 110 ns. At slow the proportional gain K = Ip·Rp·κp is lower than at typical (κp 0.65 /V against 0.90 /V at the same TRIM code), so the same charge holds a larger offset and the tail is both larger and slower. The lock bench now presets TRIM at each corner from the proportional pump's own Ip·Rp and the ring fit's κp (K of 0.156 at slow, TRIM 13), and sets the release VINT from the held run's frequency. In the shortened run that followed (110 ns after release, released with 49.8 ps), the error crossed zero 28 ns after release and then stayed between −9.6 and −18.4 ps to the end, 13.5 ps rms over the last 20 cycles (mean −12.9 ps). The step fit gave K = 0.187 and an integral strength of 0.018 a cycle, three times the 0.006 of the plan, with an offset of −6.4 ps. The flat part near −14 ps points at a static offset of the integral pump's UP and DN paths (DR-24) more than at the tail, and BAL is still tied to code 8 in the lock deck.

The logic top in the lock deck (`pll_logic_cosim`) leaves reset on the second FB edge, and its DTC code follows the modulator only from the third. A release after the first FB edge therefore left one reference cycle whose fractional step (12.5 ps at this channel) the DTC did not cancel, which showed as a first correction of 17 to 18 ps against the 7 ps of the model. The lock bench now holds the loop for 17.5 ns and releases it after the third FB edge, with the band, TRIM and BAL preset from the block fits at the corner. In the CI run of 2026-12-21 the loop then settled to 7.05 ps rms at slow (mean −6.7 ps) and 3.84 ps at typical over the last 20 of 42 cycles after release.
