# DTC rounding left in the transistor step fit

The transistor loop's step fit left a residual of 0.8 to 1.8 ps rms over its 40 cycles, against 0.1 ps for the model's. The residual followed a sawtooth of about 3.5 ps that repeats every four to five cycles, the rounding of the DTC code at a gain of 64.4 codes an output period, and it set the fitted integral strength to within about 10 %.

The preset DTC gain cancels the modulator's error only to the nearest code, so each REF_D edge reaches the PFD up to half an LSB early or late, and the loop answers that pattern like any other error. The model's step response is the difference of two runs, which removes the pattern, while the transistor response still carried it.

The lock bench now measures each DTC delay in the release run itself (REF to REF_D), removes the modulator's ramp of 0.05 output periods a cycle and its wraps (`lock_meas.dtc_residuals`), and gives the result to the step fit as a known shift of each REF_D edge (`step_fit.fit(..., disturbance=...)`). The fit takes the loop's answer to it out before fitting, so no parameter is added. `tests/test_step_fit.py` checks this on a loop simulated in continuous time with the rounding on its REF_D edges, and `tests/test_lock_meas.py` the residuals of a known rounded code.

Refitting the stored runs with the bench's own functions gave the figures below (schematic, CI run of 61aeed9 at typical and fast, `build/runs/lockfit-lock-slow` at slow, release frequency error held as the bench holds it).

| Corner | residual before (ps) | residual after (ps) | K | integral strength | model K | model integral strength | step_error_pct |
|---|---|---|---|---|---|---|---|
| typical | 1.13 | 0.14 | 0.1483 | 0.00835 | 0.1617 | 0.00668 | 19.99 |
| slow | 1.79 | 0.29 | 0.1620 | 0.00615 | 0.1614 | 0.00352 | 42.7 |
| fast | 0.79 | 0.13 | 0.1423 | 0.00857 | 0.1626 | 0.00757 | 14.2 |

The lock bench with the change gave the same figures in the CI run of ad97c92 (2026-12-22), with the DTC's rounding at REF_D 1.07, 1.64 and 0.76 ps rms.

The fitted gains moved by less than 3 %, so the rounding was not the cause of the gap in integral strength. The same runs were read further to find where the gap is not.

- The DTC's delay in the loop is a function of its code alone. Against a straight line in the code it leaves 0.12 to 0.14 ps rms, and that remainder repeats exactly with the modulator's 20 cycles, so no loop state reaches the DTC.
- VINT moved by 1.01 µV per ps of error a cycle at typical and 0.73 µV at slow, linear in the error, with a rise of 3.5 and 2.7 µV a cycle at zero error. The integral path's null therefore lies near +3.5 ps (35 aC a cycle at zero error on 10 pF at typical). The lock bench's own PFD-driven pump run at the lock point gives UP and DN of 10.81 and 10.76 µA at BAL 7, which is 1.9 aC a cycle at zero error, and the model's loop with them settles at 0.2 ps. The held part shows no such rise, so it comes with the pump pulses in the loop and not with leakage.
- The ring's frequency in the loop, read over windows of eight ring cycles, followed VINT at −6.24 GHz/V (−6.26 GHz/V in the bench's ring run) and VPROP at −3.30 GHz/V (−3.36) with 10 ppm rms left, at typical.
- VPM is stiff. A kick of 0.83 fC into the proportional filter moves VPM by 0.21 mV at most, VPM recovers within 2 ns, and VPROP's area after the kick is 1.2 % (typical) and 2.1 % (slow) above that of the same filter on an ideal VPM (a deck of the bias block and the filter alone). VPROP decays after each kick with 3.28 ns at typical and 4.20 ns at slow, against Rp·Cp of 3.02 and 3.99 ns.
- Split by path over each FB cycle, from the run's own VINT and VPROP and the ring's gains, the integral path changes the error by 0.0046 and 0.0014 of the errors of that cycle and the one before at typical (0.0060 in all), and by 0.0039 at slow, within 10 % of the model's 0.0067 and 0.0035.

- With the integral pump held through the release (HOLD kept high, a scratch copy of the lock bench at typical, `/tmp` run of 2026-12-22, schematic), the loop settled at −4.18 ps mean (4.35 ps rms over the last 20 cycles), every cycle counted right, and the fit held at the release frequency error found no integral strength (it ended on its bound at zero). Freed, it read K 0.146 and an integral strength of 0.0004. The proportional path alone therefore carries no integral action, and its null in the loop lies near −4.2 ps, about 7.7 ps from the integral path's.

So the transistor loop's integral path has the model's strength, while the step fit of its phase error reads 25 to 75 % more. The two pumps' nulls lie about 7.7 ps apart in the loop (integral near +3.5 ps, proportional near −4.2 ps at typical). The PFD-driven runs show the same split: the pfd_pump bench gives −6.83 ps for the proportional pump against +0.17 ps for the integral pump at BAL and TRIM 8 (`build/runs/me-pfd_pump-typical`, 2026-12-22), and the model bench's runs at the lock point −5.9 ps against +1.7 ps, which the model's pumps carry. The model is stepped from its own lock, where VINT has already taken up the proportional pump's steady kick at the integral null. The transistor loop is released from a held part with the proportional pump off, so that kick, about K times 7.7 ps or 1.1 ps a cycle, starts at release and acts as a release frequency error of some hundreds of ppm that the held figure (the ring's own, 2 ppm) leaves out. Freed, the transistor fits find −218 ppm at typical and −229 ppm at fast (residual 0.09 ps), but then read an integral strength of 0.0103 and 0.0106, which the split by path does not support either, so that reading is not settled.

The next step is a release that matches the model's: the held part run with the proportional pump on (PEN high and the integral pump held), so that VPROP carries its steady kick before the step, or a release frequency error that includes the kick from the two nulls measured at the corner. Until then model_agreement stays open with these figures.
