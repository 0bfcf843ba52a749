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
| lock_typical, phase error over the last 20 cycles (ps) | at most 10 | 6.01 | | | schematic, CI | met |
| lock_corners, the same at every corner (ps) | at most 10 | 6.01 | 13.54 | 5.90 | schematic, CI | open |
| model_agreement, step response (%) | at most 20 | 32.3 | 52.3 | 31.5 | model and schematic, R3 | open |
| lock_time, reset to lock with calibration (µs) | at most 40 | 21.73 | 21.74 | 21.71 | model, CI | met |
| bandwidth (MHz) | 8 to 12 | 8.60 | 8.99 | 8.65 | model, CI | met |
| phase_margin (°) | at least 50 | 68.0 | 66.4 | 53.0 | model, CI | met |
| dtc_gain_error (% of a period) | within ±5 | 0.45 | 2.06 | 0.44 | model, CI | met |
| lor_flag (reference periods) | at most 8 | 6.71 | 6.73 | 6.63 | model, CI | met |
| lor_hold, output drift (%) | at most 2 | 0.033 | 0.052 | 0.068 | model, CI | met |
| lor_relock (µs) | at most 40 | 0.66 | 0.66 | 0.66 | model, CI | met |
| fractional_spur, stretch (dBc) | at most −40 | −45.8 | −36.1 | −50.0 | model, CI | stretch, missed at slow |
| logic_bench (failing cases) | 0 | 1 | | | RTL and model, CI | open |
| logic_reset (unknown output bits) | 0 | 0 | | | RTL, CI | met |
| pump_bal_reach, project row (sigma) | at least 3.5 | 4.96 | | | schematic, CI | met |
| pump_trim_reach, project row (sigma) | at least 3.5 | 3.32 | | | schematic, CI | open |
| pfd_pump_zero, project row (ps) | within ±2 | −0.99 | −2.12 | −0.04 | schematic, CI | open |

| Run | What was run |
|---|---|
| CI | `signoff run signoff/pll.toml` of `.ci/run` on a clean clone with an empty HOME and the locked files beside it, 2026-12-21 (3198 s of wall time, SIGNOFF OPEN) |
| R3 | the lock bench's transistor step response against the model's response to the same 50 ps step from the same presets, both fitted outside the bench, on the lock runs made before CI (whose phase errors equal those of CI within 0.02 ps) and on the model bench's parameter file of each corner (typical from the committed model bench, slow and fast from earlier runs of it); the bench prints `step_error_pct` only when it is given such a file |

The lock figures come from one run of the whole loop with every block as transistors and the logic in Icarus through d_cosim, at 4.0125 GHz (N = 16 + 3277/65536). The lock bench measures its presets at its own corner: the band, VINT from a ring fit, the DTC gain from a DTC run, and the proportional pump's TRIM code whose K = Ip·Rp·κp lies nearest 0.157. It starts the loop from its operating point with both pumps held, runs 9.5 ns, sets the release VINT from the held loop's measured frequency, and releases the loop with REF_D 50 ps ahead of FB and ARM high. The run ends 110 ns after release. The phase error is the rms about zero of the REF_D-to-FB edge difference over the last 20 reference cycles. At slow the error crossed zero 28 ns after release and then stayed between −9.6 and −18.4 ps to the end of the run, so lock_corners misses there (`doc/failures/loop-slow-tail.md`). Every division cycle after release counted right at each corner, IBN and IBP at release equalled the bias block's own operating point, and the watchdog never tripped.

The model bench measures every block at its corner (the ring at every band at VMID and at four bands elsewhere, the DTC at all 128 codes, both pumps at every BAL and TRIM code, the PFD's reset delay, sampler offset and watchdog, the divider's delay, the bias levels), writes the model's parameters, works out the linear budget, and runs the model with the logic from reset at the five channels of the plan, with eleven reference modulation frequencies from 1 to 30 MHz, and with the reference stopped for 10 µs at eight phases of the reference cycle. The bandwidth is the −3 dB point of the model's reference-to-output phase transfer and must agree with the budget within 10 % (9.19, 9.55 and 9.07 MHz). Lock time is set by the LMS calibration, which ends about 21.7 µs after reset at every channel.

## Simulation time

| Corner | Lock bench, CPU s a simulated ns | Lock bench, CPU min | Model bench, CPU min |
|---|---|---|---|
| typical | 16.5 | 39.4 | 11.3 |
| slow | 16.1 | 38.6 | 14.2 |
| fast | 16.4 | 39.8 | 16.1 |

The figures are from the CI run, where every bench shared the machine. With the pumps sized for mismatch, the whole loop has about 240 more devices than before, and the same bench ran at 12.0 to 12.6 CPU s a simulated ns in the previous CI run. The lock bench still takes more than the 30 CPU minutes a corner that the specification allows a one-run lock, and the two-run form is not built (case DR-32 in `signoff/pending`). CI took 3198 s of wall time on 8 cores and 16,006 CPU s, of which the tests took about 5 minutes. A second run of `.ci/run` on a clean clone of a later commit, which changed only documents and test tolerances, gave the same figures in 3627 s of wall time and 17,331 CPU s. On a machine with two cores CI would need about 135 to 145 minutes, more than its limit of 120.

The step check of the loop deck (`tests/test_lock_step.py`) runs the held loop at a 2 ps and a 1 ps maximum step. At 2 ps, FB edges (timed from the ring edge that clocks them) agreed within 0.18 ps and REF_D edges within 0.15 ps, and the ring period was 0.022 % longer. A 3 ps step gave a 0.062 % longer period and fails the 0.05 % criterion.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, and `ngspice` 45, Icarus Verilog 13, Yosys with its built-in read_slang, `stdbuf` from coreutils, Python 3 with the packages of `requirements.txt`, and the ASAP7 kit under `$PDK_ROOT` (with its standard-cell libraries, read from `$FLOW_HOME/platforms/asap7/lib` or the kit). Only a run of `signoff run signoff/pll.toml` that ends in SIGNOFF PASS is signed off. Until then every open row, part and case stands in `signoff/pending` with its reason, and the run ends in SIGNOFF OPEN.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, builds the logic, and runs the whole loop at the typical corner (`signoff sim signoff/pll.toml lock --corner typical`, about 40 CPU minutes) |
| `make test` | installs the Python packages, builds the logic, and runs the tests (`pytest`), which `.ci/run` calls before `signoff run` |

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
