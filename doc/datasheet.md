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

Once the gate is open, every relock (after a loss of lock, a watchdog trip or a return of the reference) runs armed. The sequencer first raises HOLD and lowers PEN, then lowers ARM for one FB cycle to clear the watchdog's latch while raising SYNC, which holds the divider. The divider restarts with an FB edge just after the second REF_D edge of the hold, because the first one clears a PFD state that an unpaired FB edge may have left. If no second REF_D edge comes within two division cycles, the divider restarts by itself, so that a reference that stops during the hold is still flagged. ARM rises on the restarted FB edge, and HOLD and PEN return one cycle later. A trip during the relock repeats these steps. A relock that has not locked after 8 µs closes the gate and searches the bands again, and the gate stays closed until the sequencer reaches the locked state again.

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

Ring, DTC and divider figures are from the CI run of 18d3009 (at a 1 ps step; the benches now run the ring per band at up to 2.5 ps, the DTC at 2.5 ps and the PFD at 2 ps, which moved no delay by more than 0.1 ps and no gain by more than 0.4 % at typical), and PFD figures from `signoff sim signoff/pll.toml pfd --corner C` at each corner on 2026-12-21, with each block driven and loaded as in the loop (the DTC's bias line from the bias block, the PFD's FB one VCO period wide, the ring phases loaded by the divider's and output gate's clock inverters, the divider's P through the logic's drivers with FB on the PFD and PH4 on the output gate). Pump figures at typical are from `signoff sim signoff/pll.toml pump --corner typical` on 2026-12-21 after the last change of the pumps, and the slow and fast pump currents are from operating-point runs of the same pumps, not from the pump bench. Bias and output gate figures are from the pump bench of 2026-12-21 before that change, which left them as they were. The pump_mismatch bench (20 named seeds at typical, CI run of 18d3009) gives a sigma of 6.6 % on the integral pump's UP/DN ratio and 3.9 % on Ip·Rp, which BAL covers to 4.96 sigma and TRIM to 7.31 sigma. The pfd_pump bench, with the PFD driving both pumps and the ring on VINT and VPROP, finds the integral pump's net charge zero at a REF_D-to-FB offset of +0.17, −0.18 and +0.65 ps at typical, slow and fast (CI run of 18d3009). Ip·Rp at slow and fast is the nominal-trim current of those runs times the fitted Rp of the lock bench.

| Block | Figure | typical | slow | fast |
|---|---|---|---|---|
| ring | lowest frequency, band 0 (GHz) | 1.054 | 0.762 | 1.651 |
| ring | highest frequency, band 15 (GHz) | 7.880 | 5.369 | 10.476 |
| ring | least band overlap (band steps) | 1.90 | 0.98 | 2.40 |
| ring | integral gain at VMID, all bands (/V) | 1.39 to 1.75 | 1.06 to 1.30 | 1.20 to 1.63 |
| ring | proportional gain at VPM, all bands (/V) | 0.75 to 0.94 | 0.58 to 0.71 | 0.64 to 0.87 |
| ring | power, band 15 at VMID (mW) | 1.63 | 1.04 | 2.60 |
| dtc | range, code 0 to 127 (ps) | 491.6 | 698.9 | 343.8 |
| dtc | LSB (ps) | 3.871 | 5.503 | 2.707 |
| dtc | LSB at trim 3 (ps) | 4.224 | 6.034 | 2.949 |
| dtc | delay at code 0 (ps) | 576.9 | 812.4 | 409.8 |
| dtc | INL over 9 codes, untrimmed (LSB) | 0.12 | 0.17 | 0.11 |
| dtc | REF_D edges in every cycle with a code step 100 ps after REF_D (least, most) | 1, 1 | 1, 1 | 1, 1 |
| dtc | power (mW) | 0.151 | 0.137 | 0.156 |
| divider | ratios of 11 to 20 divided wrongly | 0 | 0 | 0 |
| divider | at clock frequency (GHz) | 7.88 | 5.37 | 10.48 |
| divider | clock to FB delay (ps) | 40.8 | 55.9 | 31.8 |
| pfd | sign errors, FB stepped early and late by 1 to 6 ps about the offset, read by a kit flip-flop | 0 | 0 | 0 |
| pfd | sampler offset (ps) | −4.31 | −6.40 | −3.04 |
| pfd | reset delay (ps) | 39.4 | 54.0 | 31.0 |
| pfd | UP / DN pulse width at zero offset (ps) | 40.6 / 38.2 | 55.7 / 52.4 | 31.8 / 30.1 |
| pfd | watchdog time (ns) | 0.516 | 0.537 | 0.518 |
| pfd | trip delay to TRIP (ns) | 0.522 | 0.545 | 0.523 |
| pfd | proportional pulse limit with ARM high (ns) | 0.249 | 0.269 | 0.243 |
| pump_int | UP / DN current at VMID (uA) | 10.13 / 10.01 | 8.39 / 8.25 | 12.50 / 12.38 |
| pump_int | leakage on hold, ring header on VINT (nA) | 0.44 | 1.86 | 0.33 |
| pump_int | BAL range, current ratio | 0.51 to 1.48 | 0.51 to 1.48 | 0.51 to 1.47 |
| pump_prop | UP / DN current at nominal trim (uA) | 20.86 / 20.92 | 17.28 / 17.40 | 25.80 / 25.86 |
| pump_prop | trim range | 0.693 to 1.377 | 0.697 to 1.351 | 0.693 to 1.385 |
| pump_prop | Ip times Rp at nominal trim (V) | 0.209 | 0.200 | 0.220 |
| bias | VPM / VMID (V) | 0.350 / 0.322 | 0.332 / 0.306 | 0.368 / 0.339 |
| bias | power (uW) | 105 | 82 | 138 |
| clkout | glitches with EN toggled at random phases, clocked at the PH4 swing | 0 | 0 | 0 |
| clkout | power at 4.5 GHz (mW) | 0.055 | 0.047 | 0.064 |
| clkout | full pulses and runts over 6 ns at 4.5 GHz | 27, 0 | 27, 0 | 27, 0 |

## Closed loop on transistors

The `lock` bench runs the whole loop at 4.0125 GHz with every block as transistors and the logic top `pll_logic_cosim` (manual mode) in Icarus through d_cosim. It fits at its corner what its presets and the model's step need, starts the loop from its operating point with both pumps held, and carries the held part on into the release in one ngspice session: it pauses after the third FB edge, corrects VINT from the ring's frequency over the 6 ns before the pause, releases the loop with REF_D 50 ps ahead of FB and ARM high, and runs 40 reference cycles after release. Where KLU finds no operating point for the held part, the held and release runs are made apart. Every corner is from the `signoff run` of `.ci/run` on a clean clone of ad97c92 on 2026-12-22 (the CI run of the README), schematic. At slow the held and release runs were made apart.

| Figure | typical | slow | fast |
|---|---|---|---|
| band, preset TRIM, K = Ip·Rp·κp, preset BAL | 11, 3, 0.154, 7 | 14, 8, 0.153, 8 | 6, 5, 0.155, 6 |
| preset VINT, and release VINT (V) | 0.31416, 0.31429 | 0.31382, 0.31367 | 0.32169, 0.32199 |
| DTC LSB (ps) and preset gain (codes a period) | 3.870, 64.41 | 5.503, 45.28 | 2.706, 92.09 |
| held frequency error over the whole held part, and over the 6 ns before release (ppm) | 191.2, 209.9 | −398.6, −195.7 | 461.0, 395.6 |
| release frequency error held in the fit (ppm) | 1.97 | −3.48 | −0.42 |
| start error, FB after REF_D (ps) | 49.5 | 49.9 | 49.8 |
| first correction (ps) | 6.12 | 6.38 | 7.71 |
| phase error, last 20 cycles, rms about zero (ps) | 5.84 | 3.43 | 6.89 |
| mean error, last 20 cycles (ps) | −5.33 | −2.90 | −6.56 |
| division cycles counted right after release | 40 of 40 | 40 of 40 | 40 of 40 |
| watchdog trips, release repeats, held-part restarts | 0, 0, 0 | 0, 0, 1 | 0, 0, 0 |
| DTC rounding at REF_D, rms (ps) | 1.07 | 1.64 | 0.76 |
| fitted K and integral strength a cycle, transistors, rounding taken out | 0.148 / 0.00835 | 0.162 / 0.00615 | 0.142 / 0.00857 |
| residual of the transistor fit, rms (ps) | 0.14 | 0.29 | 0.13 |
| fitted K and integral strength a cycle, model | 0.162 / 0.00668 | 0.161 / 0.00352 | 0.163 / 0.00757 |
| step_error_pct | 19.99 | 42.7 | 14.2 |
| CPU min: fits, held part, release, whole bench | 5.1, 3.4, 41.1, 49.7 | 5.9, 5.8, 43.3, 56.1 (held and release runs apart) | 5.7, 3.4, 42.0, 51.2 |

The phase error is the rms about zero over the last 20 reference cycles. The fits are over the 40 reference cycles after release, with the Rp·Cp spill of the proportional path in the fit's loop, the static offset free and the integral strength bounded at zero. The transistor fit holds the release frequency error where the release run and the held window, moved by the VINT step measured in the run, agree on it within 20 ppm. The model is stepped from its own lock after 3 µs, and its response is the difference of runs with and without the step, so its fit holds zero. The transistor fit takes out the loop's answer to the DTC's rounding, measured in the release run as each REF-to-REF_D delay less the modulator's ramp (`doc/failures/step-fit-dtc-rounding.md`). The loop is released after the third FB edge, since the logic leaves reset on the second FB edge and its code follows the modulator from the third on. In the CI run of 61aeed9 the slow held part found no operating point under KLU, was carried on from the default solver's, tripped the watchdog at release and gave no value (`doc/failures/lock-carried-slow.md`), so such a held part is now run apart from the release.

## Loop model

`model/pll_model.sv` runs `pll_logic` unchanged in Icarus with one real-number module for each block. The ring's phase is integrated exactly between events, with VINT linear in time and VPROP relaxing through Rp·Cp, and only FB edges are computed, so 20 µs of loop time takes about 4 CPU s. The models flag runt pulses on REF_D and FB (under 50 ps) and on UP and DN (under the PFD's reset delay), a lost DTC edge, an unknown code and a ratio outside 11 to 20, and a run that flags one fails. Verilator was tried on the same model and was slower by about 80 times with wrong edge times, so Icarus is used.

The `model` bench fits every block at its corner and runs the model with the logic. Figures are from the CI run of the README (ad97c92), model.

| Figure | typical | slow | fast |
|---|---|---|---|
| K, integral gain κi (/V), proportional gain κp (/V) at 4.0125 GHz after the gain count | 0.156, 1.57, 0.85 | 0.155, 1.27, 0.71 | 0.158, 1.32, 0.72 |
| ring fit, worst difference of κi and κp from two-sided ngspice runs at the lock points (%) | 1.28 | 1.38 | 1.35 |
| ring supply sensitivity, band of 4.0125 GHz at VMID (/V) | 3.42 | 2.77 | 3.20 |
| reset to lock with calibration done, worst channel (µs) | 21.73 | 21.76 | 21.72 |
| bandwidth from the phase transfer, and from the budget (MHz) | 9.28, 9.70 | 8.63, 9.34 | 9.11, 9.65 |
| phase margin, worst channel (°) | 62.3 | 62.7 | 58.8 |
| residual DTC gain error from the fixed G_INIT, worst channel (% of a period) | 0.77 | 1.98 | 0.33 |
| reference stopped 10 µs: flagged after (reference periods) | 6.69 | 6.77 | 6.64 |
| reference stopped 10 µs: worst single output period against the period before (%) | 1.17 | 0.93 | 1.52 |
| reference stopped 10 µs: relock after its return (µs) | 0.66 | 0.66 | 0.66 |
| worst fractional spur (dBc) | −46.9 | −35.6 | −50.8 |

The worst phase margin now comes from the 4.4875 GHz channel at every corner. Before the ring was measured band by band (CI run of e4298d2, five VINT points at four bands, the other bands scaled), the model's κi at 4.0125 GHz was 1.12, 1.48 and 0.99 /V, the bandwidth 8.62, 9.01 and 8.50 MHz and the worst phase margin 68.0°, 66.4° and 52.9° at typical, slow and fast. The logic bench (34 cases on the typical fit and two cold starts on the slow and fast fits, `signoff sim signoff/pll.toml logic` on 2026-12-22, model) starts two cases from G_INIT +15 % and −15 % at 4.1 GHz, which calibrate to g = 2016 against an ideal 2017.9 within 21.1 µs, and stops the reference in every sequencer state, where loss is flagged after 3.2 to 7.2 reference periods. After lock at 4.0125 GHz (249.2 ps) it relocks armed from a 1 ns reference phase step in 0.58 µs with every output period between 248.2 and 252.2 ps, and from a 20 mV supply step in 3.79 µs with periods between 247.5 ps and the stepped ring's 267.6 ps. Over 10 µs stops after lock, after a trip, during the return and during the relock after a return, every single output period stays between 245.4 and 252.2 ps while the gate is open. The out-of-reach calibrations and a proportional pump at half current end locked with cal_done 0 and the calibration-failed or trim-at-rail bit set.

## Targets of the plan that are missed

| Target | Figure | Note |
|---|---|---|
| band steps of about 5 % | 5 % at band 0 to 19 % at band 15 (typical) | the bank is binary and spans 4 to 1 to cover the corner spread, see `doc/failures/ring-band-range.md` |
| integral ring gain of about 1.5 /V | 1.06 to 1.30 /V at slow, up to 1.75 /V at typical | the loop model must take the gain from the ring bench at each corner |
| PFD reset delay of 30 to 50 ps | 54.0 ps at slow | all transistor delay, which spreads about 1.8 to 1 over the corners, and the proportional pulse limiter loads the flop outputs |
| integral pump mismatch | up to 8.6 % at VINT = 0.15 V at slow | 1.2 % at VMID at typical, 1.7 % at slow |
| whole-loop simulation speed | about 15 CPU s a simulated ns at a 2.5 ps step in the CI run of ad97c92, so the lock bench takes 49.7, 56.1 and 51.2 CPU minutes at typical, slow and fast against 30 | see `doc/failures/loop-speed.md`, `doc/failures/lock-two-run.md` and `doc/failures/lock-bench-cpu.md` |

## Not reported yet

Jitter, the reference spur, power at 4.5 GHz on the whole loop, area, the DTC's mismatch, and the move of each margin when the wire loads double are not reported yet. Each stands in `signoff/pending`.
