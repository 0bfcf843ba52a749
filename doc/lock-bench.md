# Lock bench

The lock figures come from one run of the whole loop with every block as transistors and the logic top (`pll_logic_cosim`, in manual mode) in Icarus through d_cosim, at 4.0125 GHz (N = 16 + 3277/65536). The lock bench measures at its own corner only what its presets and the model's step need (`lock_parameters` of the model bench): every band at VMID to choose the band, then that band on the VINT grid and about its lock point with the loop's own divider and output gate on the ring, the pumps at every code and at the lock point, the DTC at 16 codes (each bit alone, the complements, 63 and 64) with the table of 128 codes fitted as one weight a bit and a cubic bow, and the PFD and divider delays. Against the model bench's run of all 128 codes at typical the DTC table lies within 0.066 ps at every code. The presets come from those fits: the band nearest the channel at VMID, the lock VINT, κi and κp from that band's table, the proportional pump's TRIM code whose K = Ip·Rp·κp lies nearest 0.157, BAL from the integral pump's currents, and the DTC gain from the DTC's delays. P and CODE reach the blocks through a kit-device copy of the logic's INVx1 output stage. The loop starts from its operating point with both pumps held, VPROP at the bias block's VPM and the PFD's flops cleared, and runs in one ngspice session fed through a pipe. The session pauses after the second FB edge to place the release, and again 1.6 ns after the third, once the logic has set P and CODE for the release cycle. There VINT is corrected from the ring's frequency over the 6 ns before the pause, by a charge of Ci times the change from a bench current source on VINT that is idle except for 100 ps while both pumps are held, the reference source, HOLD, PEN and ARM are altered in place, and the run resumes with REF_D 50 ps ahead of FB and ARM high. The run ends 40 reference cycles after release. The phase error is the rms about zero of the REF_D-to-FB edge difference over the last 20 reference cycles. K and the integral strength are fitted to the first 30 and to all 40 errors after release, with the Rp·Cp spill of the proportional path in the fit's loop and the integral strength bounded at zero, and to the model's response to the same step, whose fit holds the model's own static error. In the transistor fit the DTC's rounding, measured in the release run as each REF-to-REF_D delay less the modulator's ramp, is a known shift of REF_D whose answer by the loop is taken out before fitting (`doc/failures/step-fit-dtc-rounding.md`). The model runs from the same presets at its own lock VINT, locks for 3 µs (a drift of over 1 ppm across the 80 cycles before the step fails the bench), and its response is the difference of runs with and without the step, so that the DTC's rounding pattern drops out of its fit. The release frequency error is taken from the trend of the ring's frequency across the held window, and it is held in the transistor fit only where that trend and the release run agree within 20 ppm. `step_error_30_pct` and `step_error_40_pct` are the larger of the two differences in % of the transistor figure over each span, and `step_error_pct` is the larger of those. The bench writes `phase_error.csv` with the transistor and model phase error at each reference cycle after release. Where the session cannot pause before the release cycle, or the run stops with a time step too small, the held and release runs are made apart as before (a release run repeated once at a 2.4 ps step), and a start that finds no operating point under KLU begins again from the default solver's, each with a note.

Before the pump repairs, in the CI run of ad97c92, the phase error over the last 20 cycles was 5.84, 3.43 and 6.89 ps at typical, slow and fast, with a mean of −5.33, −2.90 and −6.56 ps. The held part was carried on into the release at typical and fast. At slow KLU found no operating point for it, so the held and release runs were made apart, the held run starting from the default solver's operating point, as the bench does since the CI run of 61aeed9 (`doc/failures/lock-carried-slow.md`). Division cycles counted right after release, 40 of 40 at every corner, with no watchdog trip and no release repeat. The DTC's rounding reached the PFD as 1.07, 1.64 and 0.76 ps rms, and with it taken out the transistor fits left 0.14, 0.29 and 0.13 ps rms. Over the 40 cycles after release the transistor loop gave K and an integral strength a cycle of 0.148 / 0.00835, 0.162 / 0.00615 and 0.142 / 0.00857, against the model's 0.162 / 0.00668, 0.161 / 0.00352 and 0.163 / 0.00757, so `step_error_pct` was 19.99, 42.7 and 14.2 %, set by the integral strength at typical and slow and by K at fast. Split by path from the run's own VINT and VPROP, the transistor loop's integral path has the model's strength within 10 %, and the gap in the fitted figure comes with the two pumps' nulls and the way the transistor loop is released (`doc/failures/step-fit-dtc-rounding.md`).
