# Two-run lock form no cheaper

The specification lets two runs stand in for the whole-loop lock run where that run would pass 30 minutes a corner: a settling run with the ring and divider as behavioural stand-ins fitted at the corner, and ten reference cycles on transistors started in lock. Both were built into the lock bench and run at typical and slow on a shared machine.

The settling run still cost 12 to 15 CPU s a simulated ns at a 2.5 ps step, against 13 to 33 for the whole loop in runs made at the same time. The ring and divider hold only a quarter of the loop's devices, and the PFD, both pumps, the DTC and the bias are evaluated at every time point whatever drives them. At typical the settling run also stopped on d_cosim time reversals ('time reversal in Icarus Shim VPI'), which the stand-in ring's smooth edges provoke when ngspice rejects a step after the logic has advanced. The ten transistor cycles counted right and corrected with the right sign, but a step fit over ten cycles with a 1 to 2 ps residual pattern gave an integral strength of 0.0001 to 0.002 a cycle, so the model comparison from them read 1088 %.

The lock bench therefore runs the whole loop on transistors for 42 cycles after the phase step at every corner, and fits the model comparison over those cycles. The stand-in loop remains as `benches/lock.py --standins`, which runs the same bench with the ring and divider replaced, for diagnosis.

## Settling run with no ring-frequency node

A later form took the ring and divider out of the analog solve altogether: the ring as an XSPICE `d_osc` whose control is the lock band's fitted frequency in VINT and VPROP, the divider stand-in clocked straight from its digital output, and only FB brought back through a dac_bridge and a kit-device driver. The clkout gate was left out. Every other block stayed transistors. It was run at typical only, as scratch decks on a shared machine (2026-12-22), not as part of the bench.

| Maximum step | 20 ns held | CPU s a simulated ns | 40 cycles released |
|---|---|---|---|
| 2.5 ps | clean | 8.4 | clean, 8.9 s/ns |
| 3 ps | clean (FB 0.45 ps, REF_D 0.24 ps from 2.5 ps) | 7.1 | clean, 6.8 s/ns |
| 4 ps | clean (FB 0.56 ps, REF_D 0.07 ps) | 5.9 | aborted 29 cycles after release |
| 5, 10, 20 ps | aborted at the first or second REF_D edge ('timestep too small', cause unrecorded) | | |

Without the ring, the transistor PFD's input edges set the step. Breakpoints placed about every REF_D and FB edge let a 10 ps run hold for 20 ns, but it cost 6.4 s/ns and moved REF_D by 1.1 ps. At 2.5 to 3 ps the settling run alone costs 20 to 26 CPU minutes, before the ten transistor cycles and the fits, so this form does not fit 30 minutes a corner either.

The divider stand-in (`benches/standins/divider_standin.sv`) and the logic's top for d_cosim are compiled with a 1 ps time precision, so the stand-in's FB edges are rounded to 1 ps and its delay varied between 12.07 and 13.47 ps from run to run. Built at 1 fs the delay was 13.000 ps at every edge, and a 4 ps held run then agreed with 2.5 ps within 0.26 ps on FB. The transistor loop's own FB does not pass through that rounding, since it comes from the divider's transistors.
