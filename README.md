# midrate-fabric-synth

midrate-fabric-synth is a fractional-N clock synthesizer for the fabric and network-on-chip of a switch die. It multiplies a 250 MHz reference to any frequency from 3.0 to 4.5 GHz on ASAP7 FinFETs at 0.7 V ±5 % and 0 to 105 °C. A first-order delta-sigma modulator (MASH-1) dithers a TSPC multi-modulus divider, and a 7-bit RC digital-to-time converter (DTC) delays the reference by the modulator's accumulated quantization error, so that the tri-state PFD sees only the residual phase error. The logic (`rtl/`) searches the band, locks, counts and trims the loop gain, and calibrates the DTC gain by sign-LMS. Real-number models of every block (`model/`), fitted to the block benches at each corner, close the loop around that same logic. The design is pre-layout on the kit's predictive models, and on ASAP7 its layout step is the doubled wire load.

```
REF ─► DTC ─► REF_D ─┬─► PFD ─ UP/DN ─┬─► integral pump ─► Ci ─► VINT ──┐
                     │   (watchdog)    └─► proportional pump ─► Cp‖Rp ─► VPROP ─┤
                     └─► sign sampler ─► SIGN                                    ▼
FB ◄── TSPC divider 11..20 (SYNC) ◄───── ring (4 stages, 16 bands) ─► output gate ─► CLKOUT
 └──► logic on FB (250 MHz): sequencer, MASH-1, DTC code and LMS, detectors, registers
```

## Results

Figures of the CI run named below, from the schematic (ngspice on the transistor netlists of `spice/`) or the real-number model. Nothing is extracted from a layout. Block figures, the doubled wire load, area and plots are in `doc/datasheet.md`.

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

These figures are from the clean-clone CI run of ad97c92 (2026-12-22, 3955 s of wall time, 18,036 CPU s, SIGNOFF OPEN), made before the pump, bias, divider and logic repairs that the design review's rows DR-48 to DR-68 describe.

## Commands

| Command | What it does and returns |
|---|---|
| `make test` | installs the Python packages, builds the logic and runs the tests (`pytest`); exits non-zero on a failed test |
| `make lock` | runs the lock bench at typical (`signoff sim signoff/pll.toml lock --corner typical`, about 25 CPU minutes); exits non-zero when a row that it prints is missed |
| `make bench BENCH=ring CORNER=slow` | one bench at one corner, output in `build/runs/ring-slow`; `AT='cwire=3e-16'` adds conditions |
| `make signoff` | `signoff run signoff/pll.toml`, every row at every corner; the verdict is the last line, and the tables are in `build/signoff/` |
| `.ci/run` | installs the tools it uses, builds, runs `make test` beside `signoff run`, prints the tests, the open items of `signoff/pending` and the wall and CPU time; exits non-zero on a failed test or SIGNOFF FAIL |
| `make wire-loads` | every bench with a row figure at 0.15 and 0.3 fF a net (lock at typical), then the table in `build/wire-loads/table.md`; not part of CI |
| `make crossings` | the block benches at the crossings of the ranges, output in `build/crossings/`; not part of CI |
| `make area`, `make plots` | the area estimate (`build/area/area.md`) and the lock-transient plot from a lock run |

## Sign-off

The project needs `signoff`, the sign-off command of this machine, with `ngspice` 45, Icarus Verilog 13, Yosys, `stdbuf`, Python 3 with the packages of `requirements.txt`, and the ASAP7 kit under `$PDK_ROOT`. Only a run of `signoff run signoff/pll.toml` that ends in SIGNOFF PASS is signed off. Until then every open row, part and case stands in `signoff/pending` with its reason, and the run ends in SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll_core.sp`, which connects them |
| `rtl/` | the logic in SystemVerilog, with its testbenches in `rtl/tb/` |
| `synth/` | the Yosys script that maps the logic onto the kit's cells |
| `model/` | real-number models of the blocks and `pll_model.sv`, which closes the loop around `pll_logic`, with the fitted parameters that the logic bench uses |
| `benches/` | the ngspice decks and bench scripts that `signoff` runs |
| `pllsim/` | bench support and the measurement code, with tests in `tests/` |
| `tools/` | the wire-load table and the area estimate |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, bench methods, simulation time, plots and design notes (`doc/failures/`) |
