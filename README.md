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
| output_low, band 0 lowest (GHz) | at most 3.0 | 1.054 | 0.762 | 1.651 | schematic, CI | met |
| output_high, band 15 highest (GHz) | at least 4.5 | 7.880 | 5.369 | 10.476 | schematic, CI | met |
| band_overlap (band steps) | at least 0.25 | 1.90 | 0.98 | 2.40 | schematic, CI | met |
| dtc_range (ps) | at least 333 | 491.6 | 698.9 | 343.8 | schematic, CI | met |
| divider_ratios (ratios divided wrongly) | 0 | 0 | 0 | 0 | schematic, CI | met |
| lock_typical, phase error over the last 20 cycles (ps) | at most 10 | 3.84 | | | schematic, CI | met |
| lock_corners, the same at every corner (ps) | at most 10 | 3.84 | 7.05 | no value | schematic, CI | open: the fast run aborted |
| model_agreement, step response (%) | at most 20 | 44.3 | 53.3 | no value | model and schematic, CI | open |
| lock_time, reset to lock with calibration (µs) | at most 40 | 21.73 | 21.74 | 21.71 | model, CI | met |
| bandwidth (MHz) | 8 to 12 | 8.62 | 9.01 | 8.50 | model, CI | met |
| phase_margin (°) | at least 50 | 68.0 | 66.4 | 52.9 | model, CI | met |
| dtc_gain_error (% of a period) | within ±5 | 0.35 | 0.40 | 0.40 | model, CI | met |
| lor_flag (reference periods) | at most 8 | 6.70 | 6.72 | 6.61 | model, CI | met |
| lor_hold, output drift (%) | at most 2 | 0.032 | 0.055 | 0.052 | model, CI | met |
| lor_relock (µs) | at most 40 | 0.66 | 0.66 | 0.68 | model, CI | met |
| fractional_spur, stretch (dBc) | at most −40 | −46.3 | −35.2 | −49.5 | model, CI | stretch, missed at slow |
| logic_bench (failing cases) | 0 | 0 | | | RTL and model, CI | met |
| logic_reset (unknown output bits) | 0 | 0 | | | RTL, CI | met |
| pump_bal_reach, project row (sigma) | at least 3.5 | 4.96 | | | schematic, CI | met |
| pump_trim_reach, project row (sigma) | at least 3.5 | 7.31 | | | schematic, CI | met |
| pfd_pump_zero, project row (ps) | within ±2 | +0.17 | −0.18 | +0.65 | schematic, CI | met |

| Run | What was run |
|---|---|
| CI | `signoff run signoff/pll.toml` of `.ci/run` on a clean clone of e4298d2 with an empty HOME and the locked files beside it, 2026-12-21 (4447 s of wall time, SIGNOFF OPEN) |

The lock figures come from one run of the whole loop with every block as transistors and the logic top (`pll_logic_cosim`, in manual mode) in Icarus through d_cosim, at 4.0125 GHz (N = 16 + 3277/65536). The lock bench first measures and fits every block at its own corner as the model bench does, and takes its presets from those fits: the band nearest the channel at VMID, the proportional pump's TRIM code whose K = Ip·Rp·κp lies nearest 0.157 (κp from a ring run in that band), BAL from the integral pump's currents, and the DTC gain from the DTC's delays. It starts the loop from its operating point with both pumps held, runs 17.5 ns so that the logic's code follows the modulator, sets the release VINT from the held loop's measured frequency, and releases the loop with REF_D 50 ps ahead of FB and ARM high. The run ends 42 reference cycles after release. The phase error is the rms about zero of the REF_D-to-FB edge difference over the last 20 reference cycles. K and the integral strength are fitted to the 42 errors after release, with the release frequency error held at its measured value, and to the model's response to the same step from the same presets. `step_error_pct` is the larger of the two differences in % of the transistor figure. At typical and slow every division cycle after release counted right, IBN and IBP at release equalled the bias block's own operating point, and the watchdog never tripped. The transistor loop's integral strength (0.0102 and 0.0121 a cycle) is about twice the model's (0.0057), which sets model_agreement, while K agrees within 6 % at typical and 21 % at slow. At fast the release run aborted 31.9 ns in with a time step too small after singular-matrix warnings at the PFD's flop output, at the 2.5 ps step, so lock_corners and model_agreement have no value there. A scratch run of the same deck at a 2 ps step passed 40 ns.

The model bench measures every block at its corner (the ring at every band at VMID and at four bands elsewhere, the DTC at all 128 codes, both pumps at every BAL and TRIM code, the PFD's reset delay, sampler offset, watchdog and proportional pulse limit, the divider's delay, the bias levels), writes the model's parameters, works out the linear budget, and runs the model with the logic from reset at the five channels of the plan, with eleven reference modulation frequencies from 1 to 30 MHz, and with the reference stopped for 10 µs at eight phases of the reference cycle. The bandwidth is the −3 dB point of the model's reference-to-output phase transfer and must agree with the budget within 10 % (9.21, 9.58 and 9.02 MHz). Lock time is set by the LMS calibration, which ends about 21.7 µs after reset at every channel.

## Simulation time

| Corner | Lock bench, CPU s a simulated ns (held, released) | Lock bench, CPU min (block fits) | Model bench, CPU min | Divider bench, CPU min |
|---|---|---|---|---|
| typical | 16.8, 14.8 | 62.8 (10.4) | 13.1 | 4.6 |
| slow | 17.1, 13.9 | 63.1 (13.1) | 15.8 | 5.6 |
| fast | 15.9, aborted | aborted (13.8) | 16.5 | 5.4 |

The figures are from the CI run, where every bench shared the machine, with d_cosim in every loop deck. The lock bench runs the model bench's block measurements and fits again at its corner, because its model comparison needs them, then 17.5 ns of the held loop and 186 ns after release. It takes about twice the 30 CPU minutes a corner that the specification allows a one-run lock. The two-run form was built and run, and was no cheaper (`doc/failures/lock-two-run.md`, case DR-32 in `signoff/pending`). CI took 4447 s of wall time on 8 cores and 18,358 CPU s, of which the tests took 5.4 minutes on all cores. On a machine with two cores CI would need more than its limit of 120 minutes.

The step check of the loop deck (`tests/test_lock_step.py`) runs the held loop at a 2.5 ps and a 1 ps maximum step. At 2.5 ps, FB edges (timed from the ring edge that clocks them) agreed within 0.22 ps and REF_D edges within 0.09 ps, and the ring period was 0.036 % longer. A 3 ps step gave FB edges 0.56 ps off and a 0.057 % longer period and fails both criteria. The divider bench runs the ring with its loop loads for 3.5 ns at a 1 ps step, then clocks the divider from a source of the ring's measured PH0 swing, edges and period at a 3 ps step. At 3 ps its FB delays agreed within 0.41 ps at typical and 0.43 ps at fast with a 1.5 ps run, and `tests/test_divider_step.py` repeats the typical comparison with a short schedule.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, and `ngspice` 45, Icarus Verilog 13, Yosys with its built-in read_slang, `stdbuf` from coreutils, Python 3 with the packages of `requirements.txt`, and the ASAP7 kit under `$PDK_ROOT` (with its standard-cell libraries, read from `$FLOW_HOME/platforms/asap7/lib` or the kit). These must already be on the machine, because `.ci/run` installs only `make`, `rsync` and the Python packages. Only a run of `signoff run signoff/pll.toml` that ends in SIGNOFF PASS is signed off. Until then every open row, part and case stands in `signoff/pending` with its reason, and the run ends in SIGNOFF OPEN.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, builds the logic, and runs the lock bench's fits and the whole loop at the typical corner (`signoff sim signoff/pll.toml lock --corner typical`, about 64 CPU minutes). It exits non-zero while a row that it prints is missed, which model_agreement is at present |
| `make test` | installs the Python packages, builds the logic, and runs the tests (`pytest`), which `.ci/run` runs beside `signoff run` |

`make build` compiles the logic for Icarus and synthesises `pll_logic` with Yosys onto the kit's RVT cells, failing on a latch or a cell outside the kit. `make benches` runs every block bench at the three corners. `make params-typical` runs the model bench at typical and writes its fit to `model/params_typical.json`, the block parameters of the logic bench.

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
