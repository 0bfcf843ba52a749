# Lock bench still past 30 CPU minutes a corner

The lock bench measures at its corner what its presets and the model's step need (`lock_parameters` of the model bench), then runs the whole loop held and released. Its parts at typical, before and after the cuts below, are given in the table. Both runs are of the schematic on a shared machine (about six busy cores of eight), `build/runs/lockfit-lock-typical-before` at 35fa0e6 and `build/runs/lockfit-lock-typical-final` at f70d4d4. The check of the held figure and the start from the default solver's operating point came after it (975d36f), and hold the same figure at typical.

| Part | before (s) | after (s) |
|---|---|---|
| fits (`fit_cpu_s`) | 437 | 379 |
| ring run and bias point (`preset_cpu_s`) | 126 | 3 |
| held part (`hold_cpu_s`) | 334 (17.5 ns) | 230 (13.4 ns) |
| release (`release_cpu_s`) | 2813 (177.8 ns) | 2616 (164.4 ns) |
| whole bench (`cpu_s`) | 3711 | 3232 |

## Fits

The lock band's ring runs once. Every band runs at VMID with the model bench's driver loads to choose the band, and the chosen band then runs at VMID, on the coarse VINT grid and about its lock point with the loop's own divider (P = 16) and output gate on the ring. The presets take the lock VINT, κi and κp from that table, so the bench's own ring run is gone and the model and the loop see the same ring. At typical the loop's loads moved the band's frequency by −65 to −111 ppm and κi and κp by 0.2 % and 0.1 % against the driver loads. The presets' κp at the lock point is −0.838 /V, where the former ring run gave −0.902 /V at VMID, so TRIM went from 2 to 3. The model's table puts the lock VINT where the held loop runs about 200 ppm fast, which the held run corrects (0.13 mV).

The DTC runs at 16 codes (every bit alone, the complements, 63 and 64), and the table of 128 codes is a least-squares fit of one weight a bit and a cubic bow in the code. Against the 128 codes of the model bench's run at typical the fit lies within 0.066 ps at every code (0.023 ps rms). The table of the reduced run lies within 0.13 ps (0.07 ps rms) of the former bench's full run, where its measured codes themselves moved by 0.04 to 0.10 ps between runs of different sizes.

The PFD's fit runs its edge pairs 1 ns apart instead of 4 ns, since the PFD is idle for most of a reference period. At typical every figure came within 0.2 ps of the fit at 4 ns (reset delay 39.09 against 39.15 ps, sampler offset −2.890 ps in both), for 59 CPU s. The pumps, the PFD-driven pump run and the divider run are as before, since the presets choose TRIM and BAL from every code.

## Held part once

The held run is carried on into the release in one ngspice session, which reads the deck from a pipe. It pauses once after the first two FB edges, to predict the third, and again 1.6 ns after the third, once the logic has set P and CODE for the release cycle. VINT is then corrected from the ring over the 6 ns before the pause by a charge of Ci times the change, given by a current source on VINT that is idle otherwise, since VINT is held by its `.ic` only. The reference source, HOLD, PEN and ARM are altered in place, and the run resumes to its stop. The FB edge of the release cycle is predicted from the ring edge that clocked the one before, the P that the logic set and the ring on target. The DTC's delay there is the table's at the code, moved by the difference of the DTC's own delay in the held run from the table one cycle before.

The figure held in the step fit is the held window's error moved by the VINT step measured in the run, where that step moves the ring within 20 ppm of the change asked. Less than a ring period lies between the charge and the release, and the release itself moves VPROP by 1.2 mV at slow, so the ring cannot check the figure on its own. Where the held part cannot be carried on before release, or the run stops with a time step too small, the held and release runs are made apart as before, with a note.

From the same fits and presets at typical, the carried form and the two runs gave the following (schematic). The two runs are `build/runs/lockfit-lock-typical` at 51a98a2, and the carried form a run of its loop alone from those fits, which was not kept.

| Figure | two runs | carried |
|---|---|---|
| phase_error_ps | 5.88 | 5.84 |
| start_error_ps | 50.29 | 49.51 |
| fit_held_k | 0.1466 | 0.1459 |
| fit_held_ki | 0.00847 | 0.00855 |
| release frequency error held (ppm) | 4.02 | 1.97 |
| held and release CPU (s) | 3123 | 2896 |

The pause and alter do not move the loop: a held run paused at 2 ns and resumed with nothing altered gave FB edges within 0.009 ps and ring edges within 0.016 ps of the same run made whole, with d_cosim in the deck. The charge asked 0.1345 mV and VINT moved 0.1332 mV at typical (0.1650 and 0.1643 mV at slow).

## What remains

The release run is still about three quarters of the bench, at 16 to 19 CPU s a simulated ns for 164 ns. The bench takes about 54 CPU minutes at typical, against the 30 minutes a corner that the specification allows a one-run lock.
