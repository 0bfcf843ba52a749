# Realigned divider paired with the wrong REF_D edge

For the armed relock the divider is held by SYNC and restarted on a REF_D edge, so that FB comes back aligned before the pumps are enabled. With the model divider restarting at the first REF_D edge of the hold, the PFD was still holding the state left by FB's last unpaired edge, so after a reference stop it paired the restarted FB with the wrong REF_D edge and every relock round tripped the watchdog (logic bench, typical fit, 2026-12-22, model).

The model divider now lets the first REF_D edge of the hold clear that state and restarts at the first ring edge after the second. A hold that sees no second REF_D edge within two division cycles and two ring cycles ends by itself, so FB and the logic keep running when the reference stops during the hold. The transistor divider's SYNC still restarts at the first REF_D edge and has no such time-out (case sync_restart in `signoff/pending`), and `pll_core` ties it low (`logic-sync-unconnected.md`).
