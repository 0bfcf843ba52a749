# midrate-fabric-synth

midrate-fabric-synth is a fractional-N clock synthesizer for the fabric of a switch die. It multiplies a 250 MHz reference to any frequency from 3.0 to 4.5 GHz on ASAP7 FinFETs at 0.7 V ±5 % and 0 to 105 °C. A first-order delta-sigma modulator (MASH-1) dithers a TSPC multi-modulus divider, and a 7-bit RC digital-to-time converter (DTC) delays the reference by the modulator's accumulated quantization error, so that the tri-state PFD sees only the residual phase error. The logic (`rtl/`) searches the band, locks, counts and trims the loop gain, and calibrates the DTC gain by sign-LMS. Real-number models of every block (`model/`), fitted to the block benches at each corner, close the loop around the same logic. The design is pre-layout, and on ASAP7 its layout step is the doubled wire load.

```
REF ─► DTC ─► REF_D ─┬─► PFD ─ UP/DN ─┬─► integral pump ─► Ci ─► VINT ──┐
                     │   (watchdog)    └─► proportional pump ─► Cp‖Rp ─► VPROP ─┤
                     └─► sign sampler ─► SIGN                                    ▼
FB ◄── TSPC divider 11..20 (SYNC low) ◄─ ring (4 stages, 16 bands) ─► output gate ─► CLKOUT
 └──► logic on FB (250 MHz): sequencer, MASH-1, DTC code and LMS, detectors, registers
```

## Results

The table gives the clean-clone CI run of 58e5f9f (`.ci/run` with an empty HOME and the locked files beside it, 2026-12-22: 3261 s of wall time and 10,486 CPU s on 8 cores, 896 tests passed, SIGNOFF OPEN, exit 0). Figures come from the schematic (ngspice on the transistor netlists of `spice/`), the real-number model, or the RTL; nothing is extracted from a layout. A row marked open stands in `signoff/pending` with its reason. Block figures, the doubled wire loads, the crossings, area and plots are in `doc/datasheet.md`.

| Row | Limit | typical | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| output_low (GHz) | at most 3 | 1.055 | 0.7625 | 1.652 | schematic | met |
| output_high (GHz) | at least 4.5 | 7.881 | 5.369 | 10.48 | schematic | met |
| band_overlap (steps) | at least 0.25 | 1.893 | 0.969 | 2.404 | schematic | met |
| dtc_range (ps) | at least 333 | 491.5 | 698.9 | 343.8 | schematic | met |
| divider_ratios (errors) | at most 0 | 0 | 0 | 0 | schematic | met |
| lock_typical (ps) | at most 10 | 3.031 |  |  | schematic | met |
| lock_corners (ps) | at most 10 | 3.031 | 65.68 | 5.405 | schematic | open (pending) |
| model_agreement, 30 and 40 cycles (%) | at most 20 | 21.1, 18.8 | no value | 14.8, 29.8 | both | open (pending) |
| lock_time (µs) | at most 40 | 21.71 | 50 | 50 | model | open (pending) |
| bandwidth (MHz) | 8 to 12 | 9.341 | 8.775 | 9.261 | model | open (pending): missed at slow process, 0 °C and 0.665 V with TRIM at its rail (12.4 MHz by the budget, DR-50) |
| phase_margin (°) | at least 50 | 62.47 | 64.31 | 60.29 | model | met |
| dtc_gain_error (%) | -5 to 5 | 0.45 | 0.462 | -0.028 | model | met |
| lor_flag (periods) | at most 8 | 6.69 | 6.75 | 6.67 | model | met |
| lor_hold (%) | at most 2 | 1.257 | 0.9764 | 1.625 | model | met |
| lor_relock† (µs) | at most 40 | 0.679 | 0.679 | 0.679 | model | met |
| fractional_spur, stretch (dBc) | at most -40 | -47.21 | -44.86 | -54.39 | model | stretch, met |
| logic_bench (failures) | at most 0 | 0 |  |  | RTL, model | met |
| logic_reset (unknown bits) | at most 0 | 0 |  |  | RTL, model | met |
| pump_bal_reach* (sigma) | at least 3.5 | 3.762 |  |  | schematic | met |
| pump_trim_reach* (sigma) | at least 3.5 | 4.947 |  |  | schematic | met |
| vprop_noise* (nV/√Hz) | at most 40 |  | 20.62 |  | schematic | met |
| pfd_pump_zero* (ps) | -2 to 2 | -0.6443 | -21.57 | 0.8325 | schematic | open (pending) |
| pfd_pump_prop_zero* (ps) | -2 to 2 | -0.7694 | -1.772 | 0.2476 | schematic | met |
| ring_fit* (%) | at most 3 | 1.913 | 1.301 | 1.367 | both | met |

\* project row. Source both: model and schematic. † the model's, with its divider on SYNC, which `pll_core` ties low (`signoff/pending`, case sync_unconnected).

Merging the repeated devices of the pumps and bias (DR-57) took the released lock run at typical from 7.25 CPU s a simulated ns (the unchanged netlists, 2026-12-22) to 5.81 in the CI run. BAL and TRIM reach were 4.96 and 7.31 sigma before the merge, 4.97 and 7.52 after it, and 3.76 and 4.95 in the CI run, after the VPM filter and the VINT follower.

## Commands

| Command | What it does and returns |
|---|---|
| `make test` | installs the Python packages, builds the logic and runs the tests; non-zero on a failed test |
| `make lock` | the lock bench at typical (`signoff sim signoff/pll.toml lock --corner typical`, about 21 CPU minutes); non-zero when a row that it prints is missed |
| `make bench BENCH=ring CORNER=slow` | one bench at one corner, into `build/runs/ring-slow`; `AT='cwire=3e-16'` adds conditions |
| `make signoff` | `signoff run signoff/pll.toml`, every row at every corner; the verdict is its last line, and its tables are in `build/signoff/` |
| `.ci/run` | installs what it uses, builds, runs `make test` beside `signoff run`, and prints the tests, `signoff/pending`, and the wall and CPU time; non-zero on a failed test or SIGNOFF FAIL |
| `make wire-loads`, `make crossings` | the benches at 0.15 and 0.3 fF a net (table in `build/wire-loads/table.md`), and at the crossings of the ranges (`build/crossings/`); not part of CI |
| `make area`, `make plots` | the area estimate (`build/area/area.md`) and the lock-transient plot |

## Sign-off

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Icarus Verilog 13, Yosys, `stdbuf`, Python 3 with the packages of `requirements.txt`, and the ASAP7 kit under `$PDK_ROOT`. Only a run of `signoff run signoff/pll.toml` that ends in SIGNOFF PASS is signed off. Until then every open row, part and case stands in `signoff/pending`, and the run ends in SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll_core.sp`, which connects them |
| `rtl/`, `synth/` | the logic in SystemVerilog with its testbenches, and the Yosys script onto the kit's cells |
| `model/` | real-number block models, `pll_model.sv` around `pll_logic`, and the fitted parameters |
| `benches/` | the ngspice decks and bench scripts that `signoff` runs |
| `pllsim/`, `tests/` | bench support and measurement code, and their tests |
| `tools/` | the wire-load table and the area estimate |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, bench methods, simulation time, plots and design notes (`doc/failures/`) |
