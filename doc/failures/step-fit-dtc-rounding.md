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

The fitted gains moved by less than 3 %, so the rounding was not the cause of the gap in integral strength. The same runs show where the gap is not. VINT moved by 1.01 µV per ps of error a cycle at typical and 0.73 µV at slow, and the ring's frequency in the loop followed VINT at −6.24 GHz/V at typical (−6.26 GHz/V in the bench's ring run) and VPROP at −3.30 GHz/V (−3.36). Through VINT alone the loop would have an integral strength of about 0.0063 at typical and 0.0037 at slow, close to the model's, while the fit of the same run gives 0.0084 and 0.0062. The rest of the integral action of the transistor loop has not been located. With the release frequency error freed the fits find −218 ppm at typical and −229 ppm at fast with a residual of 0.09 ps, and VPROP's mean over the last 80 ns sits 0.23 and 0.29 mV above its held value, only part of which is the proportional answer to the error of −1 to −8 ps there. A DC shift of the proportional path at release, which the held frequency error leaves out, is the first candidate to measure.
