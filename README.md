# midrate-fabric-synth

midrate-fabric-synth is a fractional-N clock synthesizer for the fabric and network-on-chip of a switch die. It multiplies a 250 MHz reference to any frequency from 3.0 to 4.5 GHz on ASAP7 FinFETs at 0.7 V ±5 % and 0 to 105 °C. A first-order delta-sigma modulator (MASH-1) dithers a TSPC multi-modulus divider, and a 7-bit variable-slope RC digital-to-time converter (DTC) delays the reference by the modulator's accumulated quantization error, so that the tri-state PFD sees only the residual phase error. Sign-LMS calibration of the DTC gain is part of the design and is not built yet. The design is pre-layout on the kit's predictive models.

```
REF ─► DTC ─► REF_D ─┬─► PFD ─ UP/DN ─┬─► integral pump ─► Ci ─► VINT ──┐
                     │   (watchdog)    └─► proportional pump ─► Cp‖Rp ─► VPROP ─┤
                     └─► sign sampler ─► SIGN                                    ▼
FB ◄── TSPC divider 11..20 ◄──────────── ring (4 stages, 16 bands) ─► output gate ─► CLKOUT
 └──► logic on FB (250 MHz): MASH-1 and DTC code, through d_cosim in the loop runs
```

## Results

Figures from the `signoff run signoff/pll.toml` of `.ci/run` on 2026-12-20 (two runs gave the same block figures), schematic (ngspice on the transistor netlists), at each corner of the specification.

| Row | Limit | typical | slow | fast | Status |
|---|---|---|---|---|---|
| output_low, ring band 0 lowest (GHz) | at most 3.0 | 1.053 | 0.761 | 1.656 | met |
| output_high, ring band 15 highest (GHz) | at least 4.5 | 7.852 | 5.350 | 10.438 | met |
| band_overlap (band steps) | at least 0.25 | 1.912 | 0.958 | 2.410 | met |
| dtc_range (ps) | at least 333 | 492.2 | 700.1 | 344.4 | met |
| divider_ratios (ratios divided wrongly) | 0 | 0 | 0 | 0 | met |
| lock_typical, settled phase error (ps) | at most 10 | none | | | open |

The whole loop has not reached lock on transistors. The lock bench builds its presets at its corner (band 11 at 3.96 GHz at VMID, VINT = 0.314 V, DTC LSB 3.87 ps, gain 64.4 codes a period at typical) and then times the first nanosecond of the whole transistor loop. That took 275 CPU s per simulated ns at typical in the first run and 250 s in the second (the machine was loaded with the other benches), so the 200 ns lock run would take about 17 hours and ten transistor cycles about 7 hours, against 30 minutes. The bench stops there and gives no phase error. The same runs timed 798 and 917 CPU s per ns at slow (band 14, LSB 5.50 ps) and 578 and 486 s per ns at fast (band 6, LSB 2.71 ps). CI took 1644 s and 1717 s of wall time on 8 cores, and ended in SIGNOFF OPEN. Every other row of the specification is open, with its reason, in `signoff/pending`.

The timing before any corner run was planned as 20 ns of the whole loop at each corner. Only the first 1.1 ns was run at typical outside CI (274 CPU s), because 20 ns would have taken about 90 minutes a corner.

Figures marked schematic come from ngspice runs of the hand-written transistor netlists in `spice/` with the kit's BSIM-CMG models. Nothing here is extracted from a layout.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, and `ngspice` 45, Icarus Verilog 13, Python 3 with the packages of `requirements.txt`, and the ASAP7 kit under `$PDK_ROOT`. Only a run of `signoff run signoff/pll.toml` that ends in SIGNOFF PASS is signed off. Until then every open row, part and case stands in `signoff/pending` with its reason, and the run ends in SIGNOFF OPEN.

On a fresh machine two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, builds the logic, and runs the whole loop at the typical corner (`signoff sim signoff/pll.toml lock --corner typical`) |
| `make test` | installs the Python packages, builds the logic, and runs the tests (`pytest`), which `.ci/run` calls before `signoff run` |

`make benches` runs every block bench at the three corners.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `pll_core.sp`, which connects them |
| `rtl/` | the logic in SystemVerilog, with its testbenches in `rtl/tb/` |
| `benches/` | the ngspice benches that `signoff` runs, and the behavioural stand-ins of the blocks used to prove the loop's wiring |
| `pllsim/` | bench support and the measurement code, with tests in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, datasheet and design notes |
