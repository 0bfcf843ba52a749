# SYNC not connected on the transistor top

`pll_core` places the divider with its SYNC input on VSS and has no SYNC port, so the sequencer's `sync` output drives nothing on the transistor netlist. `model/pll_model.sv` connects `sync` to its divider model, and the logic bench and the model bench run every armed relock with that connection. lor_relock (0.679 µs at each corner in the CI run of 58e5f9f) and the relock cases of DR-52 are therefore the model's.

Without the hold, FB keeps its phase through REALIGN. Read from `rtl/pll_seq.sv`, a relock whose FB edge lies outside the watchdog window when ARM rises can trip in every round, and the 8 µs relock time-out then closes the output gate and searches the bands again. No bench runs the relock with SYNC tied low.

No fix is in place. Connecting SYNC needs a port on `pll_core` and on the lock bench's cosim top. The transistor divider must also first restart at the second REF_D edge of the hold and end a hold by itself, as the model's divider does, because a restart at the first edge paired FB with the wrong REF_D edge after a reference stop in the model (`logic-sync-restart.md`, case sync_restart). Both stand in `signoff/pending` (case sync_unconnected).
