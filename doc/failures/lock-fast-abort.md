# Lock run abort at fast

In the CI run of 2026-12-21 the whole-loop release run at fast stopped 31.9 ns after its start (18 ns after release) with 'Timestep too small', after six 'singular matrix: check node xcore.xpfd.qu' warnings, at the 2.5 ps maximum step. The held run before it and the typical and slow runs ended normally. Run again from the same held state, the deck stopped at the same instant (31.9144 ns), so the abort is deterministic. With a 2 ps maximum step it passed 40 ns.

The PFD was idle at that instant. FB had risen 0.2 ns before, and the logic was stepping CODE from 69 to 64, so CODE0 and CODE2 were falling. The DTC's input had been high for 0.8 ns, so its code latches were closed and its ramp stood at 0.465 V. Two kinds of DTC node were floating, both by design. The shut/open NAND's stack node sat at −42 mV with both series devices off, and the bottom plates of the switched-off bank capacitors followed the ramp at 0.46 V. Each holds its charge through leakage, as it does in silicon, so the DTC netlist is unchanged. The CODE drive was not sound. The bench's `driver` (4 LVT fins) drove CODE pins that carried no wire load, and the last accepted points show CODE0 25 mV above the supply from the output stage's gate-drain coupling, then falling 330 mV within one 2.5 ps step. The Newton solve of the next step ran away and never recovered, because the kit's compiled devices keep their last iterate across ngspice's retries.

The same deck at a 2.4 ps maximum step stopped earlier, at 15.99 ns, in the same way: CODE2 rose to 0.758 V and then fell 370 mV within one step, and the next solve ran away.

The logic drives P and CODE from INVx1_ASAP7_75t_R cells (3 RVT fins) over a routed net. Loop decks now drive those pins through `logic_output` in `benches/driver.sp`, a kit-device copy of that output stage with its wire load. With only that change, the same held state and placement ran to 40 ns at 2.5 ps and to 33 ns at 2.4 ps, past both abort points. The edge stays fast (CODE still falls about 400 mV in one step), so these runs show that the abort went away, not that every step is now safe. The PFD's phase flops also start cleared (`.ic` on qu, qub, qd and qdb), where the operating point left them at 0.38 V between states.

Where the circuit is sound, a runaway of this kind is the simulator's alone, and this change does not prove that no other step can run away. The lock bench therefore repeats a release run that stops with a time step too small once, from the same held state at a 2.4 ps maximum step. It prints `release_repeats` and a note with the time of the abort, and a second abort fails the bench.

With these changes the lock bench at fast ran its whole 178 ns release run without a repeat (`release_repeats = 0`), with a phase error of 3.42 ps rms over the last 20 of 40 cycles and every division cycle counted right.
