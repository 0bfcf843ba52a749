# Integral pump model stuck at the supply rail

`make review` stops the reference for 1 ms at the typical corner with the integral capacitor leaking 5 nA into VINT, the pump's bound at 105 °C. That leakage charges VINT from its lock point (0.316 V) to VDD in about 0.77 ms. The model run never reached its end. Simulated time stopped 820.443 µs into the run while vvp kept one core busy, and the run was ended after 6.7 CPU minutes with no done line. The other three outages (0.43 nA of either sign, 5 nA towards VSS) each ran their 1.09 ms in two to three CPU minutes.

## Cause

`pump_int_model` schedules an update for the moment VINT reaches a rail, with a delay of (VDD − VINT) / slope. The delay is rounded to the model's 1 fs precision, so the update can land just short of the rail. There VINT read 0.699999999999838 V at a slope of 500 V/s. The remaining time, 0.32 fs, rounds to zero, so the update schedules itself again at the same time step for ever. The rail at 0 V has the same flaw. It was not hit in the run towards VSS because that run reached the rail exactly.

## Fix

The rail update must be scheduled at least one precision step (1e-6 ns) ahead. The next update then finds VINT at or past the rail, clamps it and stops the slope. `model/pump_int_model.sv` now waits at least one step before the rail update. With it, the same case ran through in 1.5 CPU minutes, and `python3 benches/review.py --rows DR-15` passed all four outages (working run of 2026-12-21).

| Case (typical, 1 ms outage) | VINT at the return | Output held against the channel | Loss flag cleared | Relocked after the return |
|---|---|---|---|---|
| 5 nA towards VDD, model as committed | not reached | | | run stuck at 820 µs |
| 5 nA towards VDD, rail update at least 1 fs ahead (as committed now) | 0.700 V | −39.1 % | 35.8 periods | 1.26 µs |

Note that the model's ring frequency is flat beyond its fitted VINT range (0.15 to 0.5 V). A VINT at a rail therefore gives the frequency at the end of that range, +13.3 % at 0 V and −39.1 % at VDD, and not the transistor ring's frequency at that voltage.
