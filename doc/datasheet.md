# midrate-fabric-synth datasheet

midrate-fabric-synth synthesizes 3.0 to 4.5 GHz from a 250 MHz reference with a fractional-N charge-pump loop whose reference edge is delayed by a 7-bit DTC to cancel the MASH-1 quantization error. This sheet gives the block figures of the schematic on ASAP7 at the three corners of the specification. Every figure comes from an ngspice run of the transistor netlists in `spice/` (schematic, no layout extracted) and names its bench. The closed loop locks on transistors at 4.0125 GHz, and its figures are given below with the run that made them.

## Corners

| Corner | Process | VDD | Temperature | rscale, cscale | Wire load |
|---|---|---|---|---|---|
| typical | tt | 0.70 V | 25 °C | 1.00 | 0.15 fF a net |
| slow | ss | 0.665 V | 105 °C | 1.15 | 0.15 fF a net |
| fast | ff | 0.735 V | 0 °C | 0.85 | 0.15 fF a net |

## Top-level ports

| Port | Direction | Function |
|---|---|---|
| REF | in | 250 MHz reference |
| CLKOUT | out | gated output clock, 20 fF load |
| FB | out | divided clock, 250 MHz in lock, clocks the logic |
| SIGN | out | sign of the phase error, for the LMS |
| P[4:0] | in | division ratio, 11 to 20 in binary |
| CODE[6:0] | in | DTC code |
| BAND[3:0] | in | ring band, 0 slowest |
| DTRIM[1:0] | in | DTC slope trim, 0 nominal |
| PTRIM[3:0] | in | proportional pump trim, 8 is x1.0 |
| BAL[3:0] | in | integral pump UP/DN balance, 8 is balanced |
| EN, OEN | in | analog enable, output gate enable |
| ARM | in | arms the PFD watchdog |
| HOLD, PEN | in | integral pump hold, proportional pump enable |
| PRESET_INT, PRESET_PROP | in | preset of VINT to VMID, and of VPROP to VPM |
| CUT, FUP, FDN | in | cuts the PFD off the proportional pump, and drives its UP or DN switch for the gain count |
| TRIP | out | PFD watchdog tripped, high while both pumps are held off until ARM falls |
| VINT, VPROP | analog | integral and proportional control voltages, for observation |

## Logic

`pll_logic` runs on FB, with a divide-by-4 toggle and a window counter on the falling edge of REF and a register port on its rising edge. The same top is synthesised, placed in the real-number model and wrapped for d_cosim (`pll_logic_cosim`). It synthesises with Yosys onto the kit's RVT cells in `make build`, which fails on a latch or a cell outside the kit.

From reset the sequencer searches the band by counting FB over 128 reference cycles with VINT and VPROP preset (four binary steps, then the next band up, keeping the nearer), locks with the DTC at G_INIT, counts the loop gain K with the integral pump held and the proportional pump driven by FUP and then FDN for 512 reference cycles each, sets TRIM, counts again at the chosen code and corrects it by one code, relocks, and calibrates the DTC gain by sign-LMS. Within 1/16 of an integer channel it calibrates 1/8 away and scales g by the ratio of the output periods. Until the output gate first opens, ARM is high only in the calibrate and locked states. While ARM is high, the PFD ends every proportional pump pulse 0.25 ns after it starts and leaves the integral pulse whole, and a watchdog trip (the `trip` input, from the PFD's TRIP) seen over 2 reference toggles makes the sequencer relock.

Once the gate is open, every relock (after a loss of lock, a watchdog trip or a return of the reference) runs armed. The sequencer first raises HOLD and lowers PEN, then lowers ARM for one FB cycle to clear the watchdog's latch while raising SYNC. ARM rises on the FB edge that follows (in the model, the divider's restarted edge), and HOLD and PEN return one cycle later. A trip during the relock repeats these steps. A relock that has not locked after 8 µs closes the gate and searches the bands again, and the gate stays closed until the sequencer reaches the locked state again.

`pll_core` ties the divider's SYNC input low, so on the transistor netlist SYNC holds nothing. An armed relock whose FB edge lies outside the watchdog window when ARM rises can trip in every round until the 8 µs time-out, and the gate then closes while the bands are searched again. No bench runs the relock with SYNC tied low (`signoff/pending`, case sync_unconnected). The model's divider, which `model/pll_model.sv` connects to SYNC, is held by it and restarts with an FB edge just after the second REF_D edge of the hold, because the first one clears a PFD state that an unpaired FB edge may have left. If no second REF_D edge comes within two division cycles, the model's divider restarts by itself, so that a reference that stops during the hold is still flagged. The transistor divider's own SYNC input restarts at the first REF_D edge and has no such time-out (case sync_restart).

A calibration that meets a rail of g or BAL, or ends with SIGN stalled, sets the sticky calibration-failed bit, and a gain count that ends with TRIM at code 0 or 15 outside its target sets the sticky trim-at-rail bit. Either bit withholds cal_done, while the loop still locks and the gate opens. Both bits clear only when the sequencer returns to idle. A reference that stops is flagged after 5 FB cycles without a toggle of the reference monitor while ARM is high, and after 3 while it is low, because the unwatched pumps then slow FB. In the counting states FB runs at the trial band's own frequency, so the timeout there is the wider of the last two toggle intervals counted in FB cycles and half as much again, two cycles longer until three toggles have been seen after the band is raised. While the reference is stopped the proportional pump's forced switch is also gated by the sequencer's own drive, because a reference that stops high would otherwise leave it on.

G_INIT is written from one design LSB of 3.87 ps (the typical corner's) as round(32 / (fout · 3.87 ps)), the same at every corner, so the LMS moves g over the corner's own LSB (2.7 to 5.5 ps).

| Address | Register | Contents |
|---|---|---|
| 0 | CONTROL | bit 0 enable, bit 1 start, bit 2 manual |
| 1 | NINT | integer part of N, 12 to 18 |
| 2 | FRAC | fractional part of N, 16 bits |
| 3 | G_INIT | DTC gain in codes a period, 12 bits with 5 fractional |
| 4 | MU | 0 automatic (2^-3 for 1024 updates, then 2^-5), 1 2^-3, 2 2^-5, 3 frozen |
| 5 | OVERRIDE | bit 0 band, bit 1 trim, bit 2 balance |
| 6 to 9 | BAND, TRIM, BAL, DTC_TRIM | override values |
| 10 | MANUAL | bit 0 ARM, 1 HOLD, 2 PRESET_INT, 3 PRESET_PROP, 4 PEN, 5 OEN, reset value 0x30 |
| 11 | STATUS | bit 0 locked, 1 reference lost, 2 calibration done, 3 calibration stalled, 4 gain at a rail, 5 BAL at a rail, 6 write refused, 7 code clamped, 11:8 state, 12 coarse step, 13 calibration failed, 14 trim at a rail; writing 1 to bit 6 clears the refused flag and address |
| 12 | GAIN | present g |
| 13 | CODES | present band, trim and balance |
| 14 | COUNT | last gain-count difference |
| 15 | REFUSED | address of the first refused write since the flag was last cleared |

A write is refused, and changes nothing, when a value is wider than its field, a reserved bit is set, the address is read-only or unused, or the field is one that the FB logic reads while running. NINT, FRAC, G_INIT, MU and OVERRIDE are refused while start or manual is set. BAND, TRIM, BAL and MANUAL are refused while start is set, and in manual mode they reach the FB logic through a filter that passes a value only when two successive FB edges have seen it alike. Each half of the channel is accepted alone while stopped, and the pair is checked when a CONTROL write raises start or manual: a channel outside N = 12 to 18 refuses that write. The FB logic copies the channel once, after start or manual has passed its synchroniser. A refused write sets the refused flag and keeps its address in REFUSED, and later writes, accepted or refused, change neither until software writes 1 to STATUS bit 6. The sequencer's state codes are 0 idle, 1 band count, 2 locking, 3 gain count, 4 gain trim, 5 calibrate, 6 scale, 7 locked, 8 hold, 9 manual and 10 realign.

## Results by block

Run CI is the clean-clone CI run of 58e5f9f that the README names. Run B is `signoff sim signoff/pll.toml BENCH --corner C` of the pump and pfd benches on the same netlists on 2026-12-22, since `signoff run` makes no row from them. The pfd deck ran at typical only (case bench-pfd_deck in `signoff/pending`).

| Block | Figure | typical | slow | fast | Run |
|---|---|---|---|---|---|
| ring | lowest frequency, band 0 (GHz) | 1.055 | 0.763 | 1.652 | CI |
| ring | highest frequency, band 15 (GHz) | 7.881 | 5.369 | 10.477 | CI |
| ring | least band overlap (band steps) | 1.89 | 0.97 | 2.40 | CI |
| ring | power, band 15 at VMID (mW) | 1.63 | 1.04 | 2.60 | CI |
| dtc | range, code 0 to 127 (ps) | 491.5 | 698.9 | 343.8 | CI |
| dtc | LSB, and at trim 3 (ps) | 3.870, 4.222 | 5.504, 6.039 | 2.707, 2.949 | CI |
| dtc | delay at code 0 (ps) | 576.9 | 812.4 | 410.0 | CI |
| dtc | INL over 9 codes, untrimmed (LSB) | 0.12 | 0.17 | 0.10 | CI |
| dtc | REF_D edges in every cycle with a code step 100 ps after REF_D (least, most) | 1, 1 | 1, 1 | 1, 1 | CI |
| dtc | power (mW) | 0.151 | 0.137 | 0.156 | CI |
| divider | ratios of 11 to 20 divided wrongly | 0 | 0 | 0 | CI |
| divider | clock frequency (GHz) and clock-to-FB delay (ps) | 7.875, 44.6 | 5.370, 61.1 | 10.458, 35.1 | CI |
| divider | FB after the REF_D edge that ends a SYNC hold (ps) | 54.1 | 81.9 | 39.7 | CI |
| pfd | sign errors, FB stepped early and late by 1 to 6 ps about the offset | 0 | | | B |
| pfd | sampler offset, reset delay (ps) | −4.28, 39.3 | | | B |
| pfd | UP / DN pulse width at zero offset (ps) | 40.5 / 38.1 | | | B |
| pfd | watchdog time, trip delay, proportional pulse limit with ARM high (ns) | 0.516, 0.522, 0.249 | | | B |
| pfd_pump | offsets of no net charge, integral and proportional pump, at VMID (ps) | +0.34 / -0.50 | +0.05 / -1.18 | +0.83 / +0.25 | CI |
| pfd_pump | the same at the lock VINT of the 3.0 GHz channel (ps) | -0.64 / -0.73 | +0.36 / -1.51 | +0.05 / +0.06 | CI |
| pfd_pump | the same at the lock VINT of the 4.5 GHz channel (ps) | +0.17 / -0.77 | -21.57 / -1.77 | +0.76 / -0.01 | CI |
| pump_int | UP / DN current at VMID (µA) | 10.13 / 10.01 | 8.47 / 8.33 | 12.50 / 12.38 | B |
| pump_int | UP−DN mismatch at VINT 0.15 V and at the top of its range (%) | 5.5, −2.5 | 8.6, −5.5 | 4.7, −1.9 | B |
| pump_int | leakage on hold, ring header on VINT (nA) | 0.39 | 1.17 | 0.34 | B |
| pump_int | BAL range, current ratio | 0.51 to 1.48 | 0.51 to 1.48 | 0.51 to 1.47 | B |
| pump_prop | UP / DN current at nominal trim (µA) | 20.88 / 20.93 | 17.48 / 17.58 | 25.81 / 25.87 | B |
| pump_prop | trim range | 0.693 to 1.379 | 0.700 to 1.345 | 0.692 to 1.383 | B |
| pump_prop | Ip times Rp at nominal trim (V) | 0.209 | 0.202 | 0.220 | B |
| bias | VPM / VMID (V) | 0.351 / 0.322 | 0.336 / 0.309 | 0.369 / 0.339 | B |
| bias | power (µW) | 87 | 68 | 119 | B |
| bias | VPROP noise at 1 MHz, ``.noise`` (nV/√Hz) | | 20.6 | | CI |
| pump_mismatch | BAL and TRIM reach over 20 seeds (sigma) | 3.76, 4.95 | | | CI |
| clkout | glitches with EN toggled at random phases | 0 | 0 | 0 | B |
| clkout | power at 4.5 GHz (mW) | 0.056 | 0.047 | 0.064 | B |
| clkout | full pulses and runts over 6 ns at 4.5 GHz | 27, 0 | 27, 0 | 27, 0 | B |

The integral pump's null at the 4.5 GHz channel's lock point at slow (band 15, VINT 0.366 V) misses the ±2 ps of its row. There the VINT change a cycle is negative with FB early and late alike, so the pump's slope falls to about 40 % of its value at VMID, which the follower of VINT alone does not explain (`signoff/pending`).

## Closed loop on transistors

The `lock` bench runs the whole loop at 4.0125 GHz with every block as transistors and the logic top `pll_logic_cosim` (manual mode) in Icarus through d_cosim. Its method is in `doc/lock-bench.md`. Every figure is from the CI run (CI run of 58e5f9f), schematic and model.

| Figure | typical | slow | fast |
|---|---|---|---|
| band, preset TRIM, K = Ip·Rp·κp, preset BAL | 11, 2, 0.157, 8 | 14, 8, 0.155, 8 | 6, 4, 0.155, 7 |
| held frequency error over the held part and the 6 ns before release (ppm) | 310, 343 | -343, 41 | 562, 509 |
| start error, FB after REF_D, and first correction (ps) | 49.8, 5.28 | 50.2, 1.43 | 49.8, 6.72 |
| phase error, last 20 cycles, rms about zero, and mean (ps) | 3.03, -2.45 | 65.68, 65.57 | 5.40, -5.14 |
| division cycles counted right, watchdog trips, release repeats | 40 of 40, 0, 0 | 40 of 40, 1, 0 | 40 of 40, 0, 1 |
| K and integral strength a cycle over 30 cycles, transistors / model | 0.133, 0.0081 / 0.156, 0.0068 | 0.008, 0.0054 / 0.156, 0.0041 | 0.134, 0.0094 / 0.154, 0.0083 |
| the same over 40 cycles | 0.151, 0.0103 / 0.156, 0.0068 | 0.030, 0.0030 / 0.156, 0.0041 | 0.152, 0.0118 / 0.154, 0.0083 |
| step_error_30_pct, step_error_40_pct | 21.1, 18.8 | —, 5273.9 | 14.8, 29.8 |
| CPU s a simulated ns released, whole bench (CPU min) | 5.81, 20.7 | 5.62, 20.5 | 10.83, 45.4 |

At slow the watchdog tripped 38 ps after ARM rose at release, with no REF_D or FB edge between, and held both pumps off for the rest of the run, so the loop did not lock and the bench stopped in its 30-cycle fit (`signoff/pending`, lock_corners). With the proportional pump's null moved onto the integral pump's (DR-48), the phase error at typical fell from 5.84 to 3.03 ps against the CI run of ad97c92.


## Loop model

`model/pll_model.sv` runs `pll_logic` unchanged in Icarus with one real-number module for each block, and the `model` bench fits every block at its corner and runs the model with the logic (`doc/model-bench.md`). Figures are from the CI run (CI run of 58e5f9f), model.

| Figure | typical | slow | fast |
|---|---|---|---|
| K, κi (/V), κp (/V) at 4.0125 GHz after the gain count | 0.159, 1.56, 0.85 | 0.156, 1.26, 0.70 | 0.157, 1.32, 0.72 |
| ring fit, worst difference of κi and κp from two-sided ngspice runs (%) | 1.91 | 1.30 | 1.37 |
| reset to lock with calibration done, worst channel (µs) | 21.71 | 50.00 | 50.00 |
| bandwidth from the phase transfer, and from the budget (MHz) | 9.34, 9.88 | 8.78, 9.35 | 9.26, 9.76 |
| phase margin, worst channel (°) | 62.5 | 64.3 | 60.3 |
| residual DTC gain error (% of a period) | 0.45 | 0.46 | -0.03 |
| reference stopped 10 µs: flagged after (reference periods) | 6.69 | 6.75 | 6.67 |
| reference stopped 10 µs: worst single output period (%) | 1.26 | 0.98 | 1.62 |
| reference stopped 10 µs: relock after its return, with the model's divider on SYNC, which `pll_core` ties low (µs) | 0.68 | 0.68 | 0.68 |
| worst fractional spur (dBc) | -47.2 | -44.9 | -54.4 |
| CPU minutes of the bench | 11.0 | 11.9 | 13.7 |

A lock time of 50 µs is the end of the run: at 4.4875 GHz at slow and at 3.003125, 3.0125 and 4.4875 GHz at fast the gain count drives TRIM to code 0, the sticky trim-at-rail bit withholds cal_done, and the fifth TRIM bit that would reach K there is not built (DR-50).

The bandwidth row is missed at the slow process, 0 °C and 0.665 V, a corner of the specification's ranges outside the three above. There TRIM's lowest code still leaves K at 0.168 to 0.185 against 0.157, and the linear budget gives 12.4 MHz against the 12 MHz limit (DR-50, a calculation of the design review, not a model or schematic run). The fifth TRIM bit that would bring K back is not built (`signoff/pending`, bandwidth-slow_cold_low).


## Doubled wire loads

On ASAP7 nothing analog is drawn, so the layout step is the doubled wire load. `make wire-loads` runs every bench that gives a row figure with one 0.15 fF and one 0.3 fF capacitor on every local net, the lock bench at typical only. The table below comes from such runs on 2026-12-22 on the netlists of the CI run (schematic), with the divider rerun under gear. The lock and model runs of that set still used the PFD-driven charge table in the model's proportional pump, which the model bench has since dropped (case charge_table), so their model_agreement figures are those of that form.

| Row | Corner | Limit | Unit | At 0.15 fF | At 0.30 fF | Margin at 0.15 fF | Margin at 0.30 fF | Move | Margin lost |
|---|---|---|---|---|---|---|---|---|---|
| output_low | typical | at most 3 | GHz | 1.0547 | 1.0539 | 1.945 | 1.946 | -0.0008 | -0.0411 % |
| output_low | slow | at most 3 | GHz | 0.7625 | 0.7623 | 2.237 | 2.238 | -0.0002 | -0.00894 % |
| output_low | fast | at most 3 | GHz | 1.6523 | 1.6502 | 1.348 | 1.35 | -0.0021 | -0.156 % |
| output_high | typical | at least 4.5 | GHz | 7.8807 | 7.7828 | 3.381 | 3.283 | -0.0979 | +2.9 % |
| output_high | slow | at least 4.5 | GHz | 5.3694 | 5.3012 | 0.8694 | 0.8012 | -0.0682 | +7.84 % |
| output_high | fast | at least 4.5 | GHz | 10.476 | 10.357 | 5.976 | 5.857 | -0.1199 | +2.01 % |
| band_overlap | typical | at least 0.25 | band steps | 1.893 | 1.969 | 1.643 | 1.719 | +0.076 | -4.63 % |
| band_overlap | slow | at least 0.25 | band steps | 0.969 | 1.016 | 0.719 | 0.766 | +0.047 | -6.54 % |
| band_overlap | fast | at least 0.25 | band steps | 2.404 | 2.497 | 2.154 | 2.247 | +0.093 | -4.32 % |
| dtc_range | typical | at least 333 | ps | 491.47 | 493.4 | 158.5 | 160.4 | +1.933 | -1.22 % |
| dtc_range | slow | at least 333 | ps | 698.95 | 701.42 | 365.9 | 368.4 | +2.476 | -0.677 % |
| dtc_range | fast | at least 333 | ps | 343.79 | 344.97 | 10.79 | 11.97 | +1.182 | -11 % |
| divider_ratios | typical | at most 0 | ratios | 0 | 0 | 0 | 0 | +0 | +0 % |
| divider_ratios | slow | at most 0 | ratios | 0 | 0 | 0 | 0 | +0 | +0 % |
| divider_ratios | fast | at most 0 | ratios | 0 | 0 | 0 | 0 | +0 | +0 % |
| lock_typical | typical | at most 10 | ps | 3.0309 | 4.1365 | 6.969 | 5.864 | +1.106 | +15.9 % |
| lock_corners | typical | at most 10 | ps | 3.0309 | 4.1365 | 6.969 | 5.864 | +1.106 | +15.9 % |
| model_agreement | typical | at most 20 | % | 11.801 | 8.5521 | 8.199 | 11.45 | -3.249 | -39.6 % |
| lock_time | typical | at most 40 | us | 21.709 | 21.725 | 18.29 | 18.27 | +0.016 | +0.0875 % |
| lock_time | slow | at most 40 | us | 50 | 21.261 | -10 | 18.74 | -28.74 | -inf % |
| lock_time | fast | at most 40 | us | 50 | 50 | -10 | -10 | +0 | +0 % |
| bandwidth | typical | 8 to 12 | MHz | 9.341 | 9.354 | 1.341 | 1.354 | +0.013 | -0.969 % |
| bandwidth | slow | 8 to 12 | MHz | 8.775 | 8.655 | 0.775 | 0.655 | -0.12 | +15.5 % |
| bandwidth | fast | 8 to 12 | MHz | 9.261 | 9.211 | 1.261 | 1.211 | -0.05 | +3.97 % |
| phase_margin | typical | at least 50 | deg | 62.47 | 62.94 | 12.47 | 12.94 | +0.47 | -3.77 % |
| phase_margin | slow | at least 50 | deg | 64.31 | 64.59 | 14.31 | 14.59 | +0.28 | -1.96 % |
| phase_margin | fast | at least 50 | deg | 60.29 | 58.78 | 10.29 | 8.78 | -1.51 | +14.7 % |
| dtc_gain_error | typical | -5 to 5 | % of period | 0.45 | 0.723 | 4.55 | 4.277 | +0.273 | +6 % |
| dtc_gain_error | slow | -5 to 5 | % of period | 0.462 | 1.568 | 4.538 | 3.432 | +1.106 | +24.4 % |
| dtc_gain_error | fast | -5 to 5 | % of period | -0.028 | 0.196 | 4.972 | 4.804 | +0.224 | +3.38 % |
| lor_flag | typical | at most 8 | periods | 6.69 | 6.7 | 1.31 | 1.3 | +0.01 | +0.763 % |
| lor_flag | slow | at most 8 | periods | 6.75 | 6.73 | 1.25 | 1.27 | -0.02 | -1.6 % |
| lor_flag | fast | at most 8 | periods | 6.67 | 6.66 | 1.33 | 1.34 | -0.01 | -0.752 % |
| lor_hold | typical | at most 2 | % | 1.2574 | 1.3995 | 0.7426 | 0.6005 | +0.1421 | +19.1 % |
| lor_hold | slow | at most 2 | % | 0.9764 | 1.1596 | 1.024 | 0.8404 | +0.1832 | +17.9 % |
| lor_hold | fast | at most 2 | % | 1.6249 | 1.7914 | 0.3751 | 0.2086 | +0.1665 | +44.4 % |
| lor_relock | typical | at most 40 | us | 0.679 | 0.679 | 39.32 | 39.32 | +0 | +0 % |
| lor_relock | slow | at most 40 | us | 0.679 | 0.679 | 39.32 | 39.32 | +0 | +0 % |
| lor_relock | fast | at most 40 | us | 0.679 | 0.679 | 39.32 | 39.32 | +0 | +0 % |
| fractional_spur | typical | at most -40 | dBc | -47.21 | -47.22 | 7.21 | 7.22 | -0.01 | -0.139 % |
| fractional_spur | slow | at most -40 | dBc | -44.86 | -33.71 | 4.86 | -6.29 | +11.15 | +229 % |
| fractional_spur | fast | at most -40 | dBc | -54.39 | -51.96 | 14.39 | 11.96 | +2.43 | +16.9 % |
| pump_bal_reach | typical | at least 3.5 | sigma | 3.7619 | 3.7619 | 0.2619 | 0.2619 | +0 | +0 % |
| pump_trim_reach | typical | at least 3.5 | sigma | 4.9471 | 4.9471 | 1.447 | 1.447 | +0 | +0 % |
| vprop_noise | slow | at most 40 | nV/√Hz | 20.617 | 20.617 | 19.38 | 19.38 | -0.0001644 | -0.000848 % |
| pfd_pump_zero | typical | -2 to 2 | ps | -0.64431 | -2.6444 | 1.356 | -0.6444 | -2 | +148 % |
| pfd_pump_zero | slow | -2 to 2 | ps | -21.574 | -41.626 | -19.57 | -39.63 | -20.05 | +inf % |
| pfd_pump_zero | fast | -2 to 2 | ps | 0.83246 | -0.54122 | 1.168 | 1.459 | -1.374 | -24.9 % |
| pfd_pump_prop_zero | typical | -2 to 2 | ps | -0.76936 | -1.9363 | 1.231 | 0.06375 | -1.167 | +94.8 % |
| pfd_pump_prop_zero | slow | -2 to 2 | ps | -1.7725 | -3.366 | 0.2275 | -1.366 | -1.594 | +700 % |
| pfd_pump_prop_zero | fast | -2 to 2 | ps | 0.24758 | -0.84225 | 1.752 | 1.158 | -1.09 | +33.9 % |
| ring_fit | typical | at most 3 | % | 1.9129 | 1.2374 | 1.087 | 1.763 | -0.6755 | -62.1 % |
| ring_fit | slow | at most 3 | % | 1.3013 | 1.3247 | 1.699 | 1.675 | +0.0234 | +1.38 % |
| ring_fit | fast | at most 3 | % | 1.3674 | 1.3704 | 1.633 | 1.63 | +0.003 | +0.184 % |

The margin is the distance from the figure to the nearer limit, positive inside. The margin lost is the margin at the corner's own wire load less the margin at the doubled load, as a share of the margin at the corner's own load, so that rows in different units compare. A row with no margin at its own load that loses more counts as losing all of it. The row that loses most is the one with the largest share lost.

The row that loses most margin is pfd_pump_zero at slow, 20.05 ps, from a figure that already misses its row at 0.15 fF. Of the rows that hold at 0.15 fF, pfd_pump_prop_zero at slow loses most (1.59 ps, seven times its margin).

Rows that hold at 0.15 fF and fail at 0.3 fF:

- pfd_pump_zero at typical (−2.64 ps at the 3.0 GHz channel's lock point) and pfd_pump_prop_zero at slow (−3.37 ps at the 4.5 GHz channel's). Every null moves by −1.1 to −2.0 ps when the wire loads double, because each wire capacitor slows the PFD's outputs and the pumps' switch nodes by different amounts on the UP and DN paths. No fix was tried. The nulls sit inside BAL's reach, which the sign-LMS loop uses to move them to the sampler's offset.
- fractional_spur at slow (stretch row, −33.7 dBc), whose cause was not traced.

lock_time at slow passes at 0.3 fF (21.3 µs) where it fails at 0.15 fF, because the gain count's TRIM then stops short of its rail at 4.4875 GHz.

## Crossings of the ranges

The block benches were run once at the crossings that the specification's ranges allow, with `make crossings` on 2026-12-22 (schematic, before the divider deck went to gear): the slow process at 0 °C (its supply is already 0.665 V), the fast process at 105 °C and 0.665 V, and each process with the other corner's passives (rscale and cscale of 1.15 at fast and 0.85 at slow).

| Figure | slow, 0 °C | fast, 105 °C, 0.665 V | fast, slow passives | slow, fast passives |
|---|---|---|---|---|
| ring: band 0 lowest, band 15 highest (GHz) | 0.630, 6.160 | 1.583, 8.368 | not run (signoff) | not run (signoff) |
| ring: least band overlap (band steps) | 2.02 | 1.50 | not run (signoff) | not run (signoff) |
| dtc: range (ps) | 673.0 | 364.0 | not run (signoff) | not run (signoff) |
| divider: ratios divided wrongly, clock-to-FB delay (ps) | 0, 56.2 | 0, 43.3 | aborted | 0, 59.7 |
| pfd: sign errors, sampler offset (ps), reset delay (ps), watchdog (ns) | 0, −6.59, 49.1, 0.543 | 0, −4.34, 38.8, 0.521 | not run (signoff) | not run (signoff) |
| pump: integral UP / DN (µA) | 8.36 / 8.26 | 11.46 / 11.29 | no operating point | 11.44 / 11.23 |
| pump: proportional UP / DN (µA), Ip·Rp (V) | 17.19 / 17.26, 0.198 | 23.80 / 23.88, 0.203 | no operating point | 23.30 / 23.59, 0.199 |

Every row that these benches give holds at the crossings that ran. signoff refuses `--at rscale` and `--at cscale` for the plain-deck benches ring, dtc and pfd, because the deck's own text does not use them although their cells do, so those passive crossings are not run (`signoff/pending`, bench-crossings_passives). The divider deck at the fast process with the slow passives aborted with a time step too small 66 ps into its first run under trap, the failure that the deck now avoids under gear, and was not run again. The pump bench there finds no operating point for its held run at the low VINT. Both are listed in `signoff/pending`. At the slow-cold-low crossing the bandwidth row is missed by the budget (see Loop model), and the model bench has not been run there.

## Area

No block is drawn, so every area is an estimate (`make area`, `tools/area.py`). Transistors are counted on the kit's fin pitch and contacted gate pitch with an overhead factor, capacitors at an assumed MOM density, and the logic from its synthesis.

| Block | Transistors | Fins | Fin-gate sites | Transistor area (µm², estimate) | Capacitors (pF) | Capacitor area (µm², estimate) | Area (µm², estimate) |
|---|---|---|---|---|---|---|---|
| bias | 44 | 325 | 532 | 1.55 | 17.300 | 8650.00 | 8651.6 |
| clkout | 28 | 82 | 82 | 0.24 | 0.000 | 0.00 | 0.2 |
| dtc | 89 | 535 | 583 | 1.70 | 2.001 | 1000.30 | 1002.0 |
| mmd | 215 | 344 | 344 | 1.00 | 0.000 | 0.00 | 1.0 |
| pfd | 177 | 404 | 460 | 1.34 | 0.000 | 0.00 | 1.3 |
| pump_int | 61 | 420 | 546 | 1.59 | 15.000 | 7500.00 | 7501.6 |
| pump_prop | 81 | 773 | 860 | 2.51 | 0.300 | 150.00 | 152.5 |
| ring | 76 | 4910 | 7636 | 22.27 | 1.616 | 808.00 | 830.3 |
| logic (synthesised) | 6660 cells | | | | | | 1313.9 |
| **total** | 771 | 7793 | 11043 | 32.20 | 36.217 | 18108.30 | **19454** |

A transistor takes one fin pitch of 27 nm for each fin and one contacted gate pitch of 54 nm for each 20 nm of gate length, so a 40 nm device is two gates in series (ASAP7 PDK Design Rule Manual, section 3.3 FIN Design Rules, Table 3.3.1, FIN.S.1, and section 3.4 GATE Design Rules, Table 3.4.1, GATE.S.1 and GATE.W.1). The transistor area is that footprint times an assumed overhead factor of 2 for diffusion breaks, wells, taps and local routing. Each ideal capacitor is taken as a MOM capacitor at an assumed 2 fF/µm². No source found for the kit gives a MOM density: the design rule manual gives the widths and spaces of the metals (M1 to M3 at 18 nm, section 3.12, Table 3.12.1) but no capacitance. The 421 wire-load capacitors (cwire) stand for routing and are left out. The 44 ideal resistors (3.64 MΩ in all) are left out, since the kit has no resistor device to size them by. The logic is the cell area of the synthesis report (919.74 µm² of 6660 cells) over an assumed placement utilisation of 70%. pll_core only instances the blocks and is not counted again.

The 10 pF on the VPM tap and the 5 pF on the integral pump's follower output are in the bias and pump_int rows. The area of the ideal resistors is not estimated.

## Plots

The plots are made by the scripts beside them in `doc/plots/` from the CI run's bench folders.

![Ring tuning curves](plots/tuning_curves.png)

![DTC delay against code](plots/dtc_delay.png)

![Lock transient](plots/lock_transient.png)

## Targets of the plan that are missed

| Target | Figure | Note |
|---|---|---|
| band steps of about 5 % | 5 % at band 0 to 19 % at band 15 (typical) | the bank is binary and spans 4 to 1 to cover the corner spread, see `doc/failures/ring-band-range.md` |
| integral ring gain of about 1.5 /V | 1.06 to 1.30 /V at slow, up to 1.75 /V at typical | the loop model takes the gain from the ring bench at each corner |
| PFD reset delay of 30 to 50 ps | 39.3 ps at typical (run B) | slow and fast wait for the pfd deck (bench-pfd_deck) |
| integral pump mismatch | up to 8.6 % at VINT = 0.15 V at slow (run B) | |
| lock bench within 30 CPU minutes a corner | 20.7 and 20.5 CPU minutes at typical and slow, 45.4 at fast, where the release run stopped with a time step too small and was repeated at 2.4 ps (CI run of 58e5f9f) | `doc/simulation-time.md` |

## Not reported yet

Jitter, the reference spur, power at 4.5 GHz on the whole loop and the DTC's mismatch are not reported yet. Each stands in `signoff/pending`.
