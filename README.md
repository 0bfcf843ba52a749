# midrate-fabric-synth

midrate-fabric-synth is a fractional-N clock synthesizer for the fabric and network-on-chip of a switch die. It multiplies a 250 MHz reference to any frequency from 3.0 to 4.5 GHz on ASAP7 FinFETs at 0.7 V ±5 % and 0 to 105 °C. A first-order delta-sigma modulator (MASH-1) dithers a TSPC multi-modulus divider, and a 7-bit variable-slope RC digital-to-time converter (DTC) delays the reference by the modulator's accumulated quantization error, so that the tri-state PFD sees only the residual phase error. Sign-LMS calibration of the DTC gain is part of the design and is not built yet, so the lock runs preset the DTC gain from a DTC run at their corner. The design is pre-layout on the kit's predictive models.

```
REF ─► DTC ─► REF_D ─┬─► PFD ─ UP/DN ─┬─► integral pump ─► Ci ─► VINT ──┐
                     │   (watchdog)    └─► proportional pump ─► Cp‖Rp ─► VPROP ─┤
                     └─► sign sampler ─► SIGN                                    ▼
FB ◄── TSPC divider 11..20 ◄──────────── ring (4 stages, 16 bands) ─► output gate ─► CLKOUT
 └──► logic on FB (250 MHz): MASH-1 and DTC code, through d_cosim in the loop runs
```

## Results

Figures from the `signoff run signoff/pll.toml` of `.ci/run` on a clean clone on 2026-12-20 (the run of 3470 s named below), schematic (ngspice on the transistor netlists), at each corner of the specification.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| output_low, ring band 0 lowest (GHz) | at most 3.0 | 1.053 | 0.761 | 1.656 | met |
| output_high, ring band 15 highest (GHz) | at least 4.5 | 7.852 | 5.350 | 10.438 | met |
| band_overlap (band steps) | at least 0.25 | 1.912 | 0.958 | 2.410 | met |
| dtc_range (ps) | at least 333 | 492.2 | 700.1 | 344.4 | met |
| divider_ratios (ratios divided wrongly) | 0 | 0 | 0 | 0 | met |
| lock_typical, phase error over the last 20 reference cycles (ps) | at most 10 | 7.09 | | | met |
| lock_corners, the same at every corner (ps) | at most 10 | 7.09 | 16.91 | 3.08 | open |

The lock figures come from one run of the whole loop with every block as transistors and the logic (MASH-1 and DTC code) in Icarus through d_cosim, at 4.0125 GHz (N = 16 + 3277/65536). The lock bench measures its presets at its own corner (band, VINT from a ring fit, DTC gain from a DTC run), starts the loop from its operating point with both pumps held, and releases it about 10 ns later with REF_D 50 ps ahead of FB. The run ends 200 ns after its start. The phase error is the rms about zero of the REF_D-to-FB edge difference over the last 20 reference cycles.

At typical the loop brought the 53 ps start error through zero in about 36 ns, undershot to about −13 ps near 90 ns after release, and was still recovering at the end of the run. The typical figure (mean −6.9 ps) therefore holds the tail of the integral path more than the residual that the DTC leaves. At slow the same tail is larger and slower, and the row misses there (`doc/failures/loop-slow-tail.md`). Every division cycle after release counted the ring cycles that the logic's ratio asked for, 46 of 46 at each corner, and IBN and IBP at release equalled the bias block's own operating point at each corner.

| Corner | CPU s a simulated ns, 20 ns held, outside CI | CPU s a simulated ns, lock run in CI | Lock bench CPU in CI (min) |
|---|---|---|---|
| typical | 11.3 | 12.0 | 50.8 |
| slow | 11.0 | 12.2 | 50.4 |
| fast | 11.4 | 12.6 | 52.3 |

The 20 ns figures are held runs of the lock bench's deck with d_cosim at a 2 ps maximum step, made outside CI on the same day while other runs shared the machine. The lock run figures are from the CI run above, where every bench shared the machine. The lock bench takes about 51 CPU minutes a corner, more than the 30 minutes that the specification allows a one-run lock. The two-run form would still take about 40 CPU minutes a corner, because a loop with the ring and divider as stand-ins still costs 7.7 CPU s a simulated ns at the same step (20 ns held at typical, outside CI). This stands in `signoff/pending` as case DR-32. CI took 3470 s of wall time on 8 cores and ended in SIGNOFF OPEN. A second run of `.ci/run` on a clean clone of the next commit, with the locked files beside it, gave the same figures in 3889 s of wall time and 13,704 CPU s. The three lock runs are most of that, so on a machine with two cores CI would need about 115 minutes against its limit of 120. Every other row of the specification is open, with its reason, in `signoff/pending`.

Figures marked schematic come from ngspice runs of the hand-written transistor netlists in `spice/` with the kit's BSIM-CMG models. Nothing here is extracted from a layout.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, and `ngspice` 45, Icarus Verilog 13, Python 3 with the packages of `requirements.txt`, and the ASAP7 kit under `$PDK_ROOT`. Only a run of `signoff run signoff/pll.toml` that ends in SIGNOFF PASS is signed off. Until then every open row, part and case stands in `signoff/pending` with its reason, and the run ends in SIGNOFF OPEN.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, builds the logic, and runs the whole loop at the typical corner (`signoff sim signoff/pll.toml lock --corner typical`, about 50 CPU minutes) |
| `make test` | installs the Python packages, builds the logic, and runs the tests (`pytest`), which `.ci/run` calls before `signoff run` |

`make benches` runs every block bench at the three corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll_core.sp`, which connects them |
| `rtl/` | the logic in SystemVerilog, with its testbenches in `rtl/tb/` |
| `benches/` | the ngspice benches that `signoff` runs, the kit-device driver that stands for a logic output cell, and the behavioural stand-ins of the blocks used to prove the loop's wiring |
| `pllsim/` | bench support and the measurement code, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, datasheet and design notes |
