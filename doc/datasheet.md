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
| VINT, VPROP | analog | integral and proportional control voltages, for observation |

## Logic

`pll_logic` runs on FB, with a divide-by-4 toggle and a window counter on the falling edge of REF and a register port on its rising edge. The same top is synthesised, placed in the real-number model and wrapped for d_cosim (`pll_logic_cosim`). It synthesises with Yosys onto the kit's RVT cells in `make build`, which fails on a latch or a cell outside the kit.

From reset the sequencer searches the band by counting FB over 128 reference cycles with VINT and VPROP preset (four binary steps, then the next band up, keeping the nearer), locks with the DTC at G_INIT, counts the loop gain K with the integral pump held and the proportional pump driven by FUP and then FDN for 512 reference cycles each, sets TRIM, counts again at the chosen code and corrects it by one code, relocks, and calibrates the DTC gain by sign-LMS. Within 1/16 of an integer channel it calibrates 1/8 away and scales g by the ratio of the output periods. ARM is high only in the calibrate and locked states.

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
| 11 | STATUS | bit 0 locked, 1 reference lost, 2 calibration done, 3 calibration stalled, 4 gain at a rail, 5 BAL at a rail, 6 write refused, 7 code clamped, 11:8 state, 12 coarse step |
| 12 | GAIN | present g |
| 13 | CODES | present band, trim and balance |
| 14 | COUNT | last gain-count difference |

A write is refused, and changes nothing, when the channel lies outside N = 12 to 18, a value is wider than its field, a reserved bit is set, the address is read-only or unused, or the channel or G_INIT is written while start is set. The sequencer's state codes are 0 idle, 1 band count, 2 locking, 3 gain count, 4 gain trim, 5 calibrate, 6 scale, 7 locked, 8 hold and 9 manual.

## Results by block

Ring, DTC, divider and PFD figures are from `signoff sim signoff/pll.toml BENCH --corner C` at each corner on 2026-12-20 and 21, with each block driven and loaded as in the loop (the DTC's bias line from the bias block, the PFD's FB one VCO period wide, the ring phases loaded by the divider's and output gate's clock inverters). Pump and bias figures are from `signoff sim signoff/pll.toml pump` at each corner.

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
| divider | at clock frequency (GHz) | 7.87 | 5.36 | 10.46 |
| divider | clock to FB delay (ps) | 40.8 | 56.4 | 31.7 |
| pfd | sign errors, FB stepped early and late by 1 to 6 ps about the offset, read by a kit flip-flop | 0 | 0 | 0 |
| pfd | sampler offset (ps) | −4.31 | −6.40 | −3.04 |
| pfd | reset delay (ps) | 36.9 | 50.7 | 29.0 |
| pfd | UP / DN pulse width at zero offset (ps) | 38.1 / 35.7 | 52.4 / 49.1 | 29.9 / 28.1 |
| pfd | watchdog time (ns) | 0.510 | 0.529 | 0.513 |
| pump_int | UP / DN current at VMID (uA) | 10.41 / 10.38 | 8.76 / 8.67 | 12.86 / 12.82 |
| pump_int | leakage on hold (nA) | 0.03 | 0.67 | 0.03 |
| pump_int | BAL range, current ratio | 0.78 to 1.20 | 0.79 to 1.21 | 0.78 to 1.20 |
| pump_prop | UP / DN current at nominal trim (uA) | 19.75 / 19.83 | 16.61 / 16.70 | 24.45 / 24.58 |
| pump_prop | trim range | 0.695 to 1.383 | 0.699 to 1.378 | 0.695 to 1.383 |
| pump_prop | Ip times Rp (V) | 0.198 | 0.192 | 0.208 |
| bias | VPM / VMID (V) | 0.350 / 0.322 | 0.332 / 0.306 | 0.368 / 0.339 |
| bias | power (uW) | 113 | 89 | 148 |
| clkout | glitches with EN toggled at random phases | 0 | 0 | 0 |
| clkout | power at 4.5 GHz (mW) | 0.055 | 0.046 | 0.062 |

## Closed loop on transistors

The `lock` bench runs the whole loop at 4.0125 GHz with every block as transistors and the MASH-1 and DTC code logic in Icarus through d_cosim. It measures its presets at its corner, starts the loop from its operating point with both pumps held, releases it with REF_D 50 ps ahead of FB, and runs to 200 ns. Figures are from the `signoff run` of `.ci/run` on a clean clone on 2026-12-20, the run that the README names, schematic.

| Figure | typical | slow | fast |
|---|---|---|---|
| band, and its ring frequency at VMID (GHz) | 11, 3.962 | 14, 4.048 | 6, 3.920 |
| preset VINT (V) | 0.3142 | 0.3132 | 0.3223 |
| ring gain at the preset, integral / proportional (GHz/V) | −6.32 / −3.61 | −5.07 / −2.62 | −5.35 / −3.36 |
| DTC LSB (ps) and preset gain (codes a period) | 3.870, 64.41 | 5.501, 45.31 | 2.706, 92.09 |
| ring frequency with both pumps held (GHz) | 4.01245 | 4.01199 | 4.01061 |
| IBN / IBP at release, equal to the bias block alone (V) | 0.2898 / 0.3922 | 0.2760 / 0.3882 | 0.2903 / 0.4181 |
| start error, FB after REF_D (ps) | 53.3 | 53.7 | 52.5 |
| phase error, last 20 cycles, rms about zero (ps) | 7.09 | 16.91 | 3.08 |
| mean error, last 20 cycles (ps) | −6.88 | −16.60 | −2.80 |
| settling time after release (ns) | 93.9 | not settled | 61.7 |
| division cycles counted right after release | 46 of 46 | 46 of 46 | 46 of 46 |

The phase error is the rms about zero over the last 20 reference cycles. The settling time is the first REF_D edge after which every difference stays within 5 ps of the mean of the last 20. The DTC gain is preset from the DTC run of the same corner, rounded to 1/32 of a code, because the LMS logic is not built yet.

## Targets of the plan that are missed

| Target | Figure | Note |
|---|---|---|
| band steps of about 5 % | 5 % at band 0 to 19 % at band 15 (typical) | the bank is binary and spans 4 to 1 to cover the corner spread, see `doc/failures/ring-band-range.md` |
| integral ring gain of about 1.5 /V | 1.06 to 1.30 /V at slow, up to 1.75 /V at typical | the loop model must take the gain from the ring bench at each corner |
| PFD reset delay of 30 to 50 ps | 50.7 ps at slow, 29.0 ps at fast | all transistor delay, which spreads about 1.8 to 1 over the corners |
| integral pump mismatch | up to 9 % at VINT = 0.15 V at slow | within 1 % at VMID |
| whole-loop simulation speed | about 11 CPU s a simulated ns at a 2 ps step, so the lock bench with its 200 ns run takes about 51 CPU minutes a corner against 30 | see `doc/failures/loop-speed.md` |

## Not reported yet

Loop bandwidth, phase margin, lock time, jitter, spurs, the loss-of-reference rows, power at 4.5 GHz on the whole loop, area, and the move of each margin when the wire loads double are not reported yet, and neither is the agreement of a loop model with the transistor loop. Each stands in `signoff/pending`.
