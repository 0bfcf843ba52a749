# midrate-fabric-synth

midrate-fabric-synth is a fractional-N clock synthesizer for the fabric and network-on-chip of a switch die. It multiplies a 250 MHz reference to any frequency from 3.0 to 4.5 GHz on ASAP7 FinFETs at 0.7 V ±5 % and 0 to 105 °C. A first-order delta-sigma modulator (MASH-1) dithers a TSPC multi-modulus divider, and a 7-bit variable-slope RC digital-to-time converter (DTC) delays the reference by the modulator's accumulated quantization error, so that the tri-state PFD sees only the residual phase error. The logic (`rtl/`) searches the band, locks, counts and trims the loop gain, and calibrates the DTC gain by sign-LMS. Real-number models of every block (`model/`), fitted to the block benches at each corner, close the loop around that same logic. The design is pre-layout on the kit's predictive models.

```
REF ─► DTC ─► REF_D ─┬─► PFD ─ UP/DN ─┬─► integral pump ─► Ci ─► VINT ──┐
                     │   (watchdog)    └─► proportional pump ─► Cp‖Rp ─► VPROP ─┤
                     └─► sign sampler ─► SIGN                                    ▼
FB ◄── TSPC divider 11..20 ◄──────────── ring (4 stages, 16 bands) ─► output gate ─► CLKOUT
 └──► logic on FB (250 MHz): sequencer, MASH-1, DTC code and LMS, detectors, registers
```

## Results

Every row of the specification with a bench is listed with its figure at each corner, the run that made it, and whether it comes from the schematic (ngspice on the transistor netlists of `spice/`) or the real-number model. Nothing is extracted from a layout.

| Row | Limit | typical | slow | fast | Source, run | Status |
|---|---|---|---|---|---|---|
| output_low, band 0 lowest (GHz) | at most 3.0 | 1.055 | 0.762 | 1.654 | schematic, CI | met |
| output_high, band 15 highest (GHz) | at least 4.5 | 7.880 | 5.369 | 10.476 | schematic, CI | met |
| band_overlap (band steps) | at least 0.25 | 1.90 | 0.98 | 2.40 | schematic, CI | met |
| dtc_range (ps) | at least 333 | 491.5 | 699.0 | 343.8 | schematic, CI | met |
| divider_ratios (ratios divided wrongly) | 0 | 0 | 0 | 0 | schematic, CI | met |
| lock_typical, phase error over the last 20 cycles (ps) | at most 10 | 5.84 | | | schematic, CI | met |
| lock_corners, the same at every corner (ps) | at most 10 | 5.84 | 3.43 | 6.89 | schematic, CI | met |
| model_agreement, step response (%) | at most 20 | 19.99 | 42.7 | 14.2 | model and schematic, CI | open, missed at slow after six recorded attempts |
| lock_time, reset to lock with calibration (µs) | at most 40 | 21.73 | 21.76 | 21.72 | model, CI | met |
| bandwidth (MHz) | 8 to 12 | 9.28 | 8.63 | 9.11 | model, CI | met |
| phase_margin (°) | at least 50 | 62.3 | 62.7 | 58.8 | model, CI | met |
| dtc_gain_error (% of a period) | within ±5 | 0.77 | 1.98 | 0.33 | model, CI | met |
| lor_flag (reference periods) | at most 8 | 6.69 | 6.77 | 6.64 | model, CI | met |
| lor_hold, worst single output period over the stop (%) | at most 2 | 1.17 | 0.93 | 1.52 | model, CI | met |
| lor_relock (µs) | at most 40 | 0.66 | 0.66 | 0.66 | model, CI | met |
| fractional_spur, stretch (dBc) | at most −40 | −46.9 | −35.6 | −50.8 | model, CI | stretch, missed at slow |
| ring_fit, project row (%) | at most 3 | 1.28 | 1.38 | 1.35 | model and schematic, CI | met |
| logic_bench (failing cases) | 0 | 0 | | | RTL and model, CI | met |
| logic_reset (unknown output bits) | 0 | 0 | | | RTL, CI | met |
| pump_bal_reach, project row (sigma) | at least 3.5 | 4.96 | | | schematic, CI | met |
| pump_trim_reach, project row (sigma) | at least 3.5 | 7.31 | | | schematic, CI | met |
| pfd_pump_zero, project row (ps) | within ±2 | +0.17 | −0.18 | +0.65 | schematic, CI | met |

| Run | What was run |
|---|---|
| CI | `signoff run signoff/pll.toml` of `.ci/run` on a clean clone of ad97c92 with an empty HOME and the locked files beside it, 2026-12-22 (3955 s of wall time, 18,036 CPU s, SIGNOFF OPEN, exit 0) |
| CI of c6eb8a3 | the same on a clean clone of c6eb8a3, 2026-12-22 (4122 s of wall time, 18,523 CPU s, SIGNOFF OPEN, exit 0), after the benches took their CPU seconds from one function; every row figure was the same as in the CI run |
| CI of 61aeed9 | the previous clean-clone run, 2026-12-21 (4024 s of wall time, 18,529 CPU s, SIGNOFF FAIL: the lock bench at slow gave no value, `doc/failures/lock-carried-slow.md`) |
| CI of 18d3009 | the clean-clone run of 2026-12-21 (4760 s of wall time, 23,063 CPU s, SIGNOFF OPEN), which the block figures of the datasheet name |

The lock figures come from one run of the whole loop with every block as transistors and the logic top (`pll_logic_cosim`, in manual mode) in Icarus through d_cosim, at 4.0125 GHz (N = 16 + 3277/65536). The lock bench measures at its own corner only what its presets and the model's step need (`lock_parameters` of the model bench): every band at VMID to choose the band, then that band on the VINT grid and about its lock point with the loop's own divider and output gate on the ring, the pumps at every code and at the lock point, the DTC at 16 codes (each bit alone, the complements, 63 and 64) with the table of 128 codes fitted as one weight a bit and a cubic bow, and the PFD and divider delays. Against the model bench's run of all 128 codes at typical the DTC table lies within 0.066 ps at every code. The presets come from those fits: the band nearest the channel at VMID, the lock VINT, κi and κp from that band's table, the proportional pump's TRIM code whose K = Ip·Rp·κp lies nearest 0.157, BAL from the integral pump's currents, and the DTC gain from the DTC's delays. P and CODE reach the blocks through a kit-device copy of the logic's INVx1 output stage. The loop starts from its operating point with both pumps held, VPROP at the bias block's VPM and the PFD's flops cleared, and runs in one ngspice session fed through a pipe. The session pauses after the second FB edge to place the release, and again 1.6 ns after the third, once the logic has set P and CODE for the release cycle. There VINT is corrected from the ring's frequency over the 6 ns before the pause, by a charge of Ci times the change from a bench current source on VINT that is idle except for 100 ps while both pumps are held, the reference source, HOLD, PEN and ARM are altered in place, and the run resumes with REF_D 50 ps ahead of FB and ARM high. The run ends 40 reference cycles after release. The phase error is the rms about zero of the REF_D-to-FB edge difference over the last 20 reference cycles. K and the integral strength are fitted to the 40 errors after release, with the Rp·Cp spill of the proportional path in the fit's loop and the integral strength bounded at zero, and to the model's response to the same step. In the transistor fit the DTC's rounding, measured in the release run as each REF-to-REF_D delay less the modulator's ramp, is a known shift of REF_D whose answer by the loop is taken out before fitting (`doc/failures/step-fit-dtc-rounding.md`). The model runs from the same presets at its own lock VINT, locks for 3 µs (a drift of over 1 ppm across the 80 cycles before the step fails the bench), and its response is the difference of runs with and without the step, so that the DTC's rounding pattern drops out of its fit. The release frequency error is held in the transistor fit only where the release run and the held window, moved by the VINT step measured in the run, agree within 20 ppm. `step_error_pct` is the larger of the two differences in % of the transistor figure. Where the session cannot pause before the release cycle, or the run stops with a time step too small, the held and release runs are made apart as before (a release run repeated once at a 2.4 ps step), and a start that finds no operating point under KLU begins again from the default solver's, each with a note.

In the CI run the phase error over the last 20 cycles was 5.84, 3.43 and 6.89 ps at typical, slow and fast, with a mean of −5.33, −2.90 and −6.56 ps. The held part was carried on into the release at typical and fast. At slow KLU found no operating point for it, so the held and release runs were made apart, the held run starting from the default solver's operating point, as the bench does since the CI run of 61aeed9 (`doc/failures/lock-carried-slow.md`). Division cycles counted right after release, 40 of 40 at every corner, with no watchdog trip and no release repeat. The DTC's rounding reached the PFD as 1.07, 1.64 and 0.76 ps rms, and with it taken out the transistor fits left 0.14, 0.29 and 0.13 ps rms. Over the 40 cycles after release the transistor loop gave K and an integral strength a cycle of 0.148 / 0.00835, 0.162 / 0.00615 and 0.142 / 0.00857, against the model's 0.162 / 0.00668, 0.161 / 0.00352 and 0.163 / 0.00757, so `step_error_pct` was 19.99, 42.7 and 14.2 %, set by the integral strength at typical and slow and by K at fast. Split by path from the run's own VINT and VPROP, the transistor loop's integral path has the model's strength within 10 %, and the gap in the fitted figure comes with the two pumps' nulls and the way the transistor loop is released (`doc/failures/step-fit-dtc-rounding.md`).

The model bench measures every block at its corner (the ring in every band on its own, on a coarse VINT grid and about each channel's lock point, with κp two-sided at the lock points; the DTC at all 128 codes; both pumps at every BAL and TRIM code, scaled to PFD-driven runs at each lock band's lock point; the PFD's reset delay, sampler offset, watchdog and proportional pulse limit; the divider's delay; the bias levels), writes the model's parameters, works out the linear budget, and runs the model with the logic from reset at the five channels of the plan, with eleven reference modulation frequencies from 1 to 30 MHz, and with the reference stopped for 10 µs at eight phases of the reference cycle. G_INIT is the design value from a 3.87 ps LSB at every corner, so the LMS moves g over the corner's own LSB. The model's ring table puts each lock point in the middle of its own segment, and `ring_fit_error_pct` is the worst difference of the model's κi and κp from two-sided ngspice runs at the lock points (±10 mV in VINT, ±30 mV in VPROP). The bandwidth is the −3 dB point of the model's reference-to-output phase transfer and must agree with the budget within 10 % (9.70, 9.34 and 9.65 MHz). With the ring measured band by band the model's κi at 4.0125 GHz rose from 1.12 to 1.57 /V at typical, the phase margin fell from 68.0° to 62.3° and the bandwidth rose from 8.62 to 9.28 MHz. Lock time is set by the LMS calibration, which ends about 21.7 µs after reset at every channel and corner.

## Simulation time

| Bench | typical | slow | fast |
|---|---|---|---|
| lock, whole bench (fits, held part, release) | 49.7 (5.1, 3.4, 41.1) | 56.1 (5.9, 5.8, 43.3) | 51.2 (5.7, 3.4, 42.0) |
| model, whole bench (fits) | 18.0 (13.3) | 20.7 (16.0) | 20.3 (15.9) |
| pfd_pump | 10.1 | 10.4 | 10.5 |
| divider | 3.9 | 4.7 | 4.5 |
| ring | 2.5 | 2.9 | 2.3 |
| dtc | 1.6 | 1.7 | 1.6 |
| pump_mismatch | 4.1 | | |
| logic | 7.1 | | |

The table gives CPU minutes from the CI run, where every bench shared the machine, each bench printing its own `cpu_s`. The benches took 17,038 CPU s of the run's 18,036, and the tests, the build and the logic fault's rerun the rest. The lock bench's loop ran at 15.1, 19.9 and 15.3 CPU s a simulated ns held and 15.0, 15.8 and 15.4 released at a 2.5 ps step, with d_cosim in every loop deck, so the release run of 164 ns is four fifths of the bench. At slow the held and release runs were made apart, since KLU found no operating point for the held part. The lock bench still takes nearly twice the 30 CPU minutes a corner that the specification allows a one-run lock. Two two-run forms were built and run and were no cheaper: stand-ins for the ring and divider at a 2.5 ps step (`doc/failures/lock-two-run.md`), and a settling run with the ring as a digital oscillator and no ring-frequency node, whose step the transistor PFD's edges hold at 3 ps or less, 20 to 26 CPU minutes for the settling run alone (scratch decks at typical, 2026-12-22, same note). CI took 3955 s of wall time on 8 cores and 18,036 CPU s, with the tests beside the sign-off run. On a machine with two cores it would need about 150 minutes (154 for the 18,523 CPU s of the CI run of c6eb8a3) against its limit of 120 (case ci_two_cores in `signoff/pending`); this is an estimate from the CPU seconds, and no run on two cores was made.

The step check of the loop deck (`tests/test_lock_step.py`) runs the held loop to its first REF_D edge (4 ns) at a 2.5 ps and a 1 ps maximum step, and fails where FB or REF_D edges differ by more than 0.5 ps or the ring period by more than 0.05 %. In the comparison that chose the step (the same check over a 17.5 ns held run, before it was shortened, on 2026-12-21), at 2.5 ps FB edges (timed from the ring edge that clocks them) agreed within 0.22 ps and REF_D edges within 0.09 ps, and the ring period was 0.036 % longer. A 3 ps step gave FB edges 0.56 ps off and a 0.057 % longer period and fails both criteria. The divider bench runs the ring with its loop loads for 2.5 ns at a 1 ps step and reads its clock over the last 1 ns, then clocks the divider from a source of the ring's measured PH0 swing, edges and period at a 3 ps step. At 3 ps its FB delays agreed within 0.41 ps at typical and 0.43 ps at fast with a 1.5 ps run. `tests/test_divider_step.py` repeats the typical comparison with a short schedule from a source of the ring's typical clock (the divider bench's ring run of 2026-12-21), and fails where the ring's own step is over 1 ps.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, and `ngspice` 45, Icarus Verilog 13, Yosys with its built-in read_slang, `stdbuf` from coreutils, Python 3 with the packages of `requirements.txt`, and the ASAP7 kit under `$PDK_ROOT` (with its standard-cell libraries, read from `$FLOW_HOME/platforms/asap7/lib` or the kit). These must already be on the machine, because `.ci/run` installs only `make`, `rsync` and the Python packages. Only a run of `signoff run signoff/pll.toml` that ends in SIGNOFF PASS is signed off. Until then every open row, part and case stands in `signoff/pending` with its reason, and the run ends in SIGNOFF OPEN.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, builds the logic, and runs the lock bench's fits and the whole loop at the typical corner (`signoff sim signoff/pll.toml lock --corner typical`, about 50 CPU minutes). It exits non-zero while a row that it prints is missed, which model_agreement is at present |
| `make test` | installs the Python packages, builds the logic, and runs the tests (`pytest`), which `.ci/run` runs beside `signoff run` |

`make build` compiles the logic for Icarus and synthesises `pll_logic` with Yosys onto the kit's RVT cells, failing on a latch or a cell outside the kit. `make benches` runs every block bench at the three corners. `make params-typical` runs the model bench at typical and writes its fit to `model/params_typical.json`, the block parameters of the logic bench. `make review` runs the design review's open model cases (16 channels across a band step at slow and fast, a 1 ms outage with the integral capacitor leaking either way, the gain count at the K extremes and at the pump mismatch seeds, and the extreme seeds at slow) on the block parameters in `model/params_typical.json`, `model/params_slow.json` and `model/params_fast.json`, which `benches/params_typical.py --corner` writes from the model bench's fit at each corner. It is not part of CI, and its figures stand in `doc/design_review.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll_core.sp`, which connects them |
| `rtl/` | the logic in SystemVerilog, with its testbenches in `rtl/tb/` |
| `synth/` | the Yosys script that maps the logic onto the kit's cells |
| `model/` | real-number SystemVerilog models of the blocks and `pll_model.sv`, which closes the loop around `pll_logic`, with the typical fit that the logic bench uses |
| `benches/` | the ngspice benches that `signoff` runs, the kit-device driver that stands for a logic output cell, and the behavioural stand-ins of the blocks used to prove the loop's wiring |
| `pllsim/` | bench support and the measurement code, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, datasheet and design notes |
