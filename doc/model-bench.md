# Model bench

The model bench measures every block at its corner (the ring in every band on its own, on a coarse VINT grid and about each channel's lock point, with κp two-sided at the lock points; the DTC at all 128 codes; both pumps at every BAL and TRIM code, scaled to PFD-driven runs at each lock band's lock point; the PFD's reset delay, sampler offset, watchdog and proportional pulse limit; the divider's delay; the bias levels), writes the model's parameters, works out the linear budget, and runs the model with the logic from reset at the five channels of the plan, with eleven reference modulation frequencies from 1 to 30 MHz, and with the reference stopped for 10 µs at eight phases of the reference cycle. G_INIT is the design value from a 3.87 ps LSB at every corner, so the LMS moves g over the corner's own LSB. The model's ring table puts each lock point in the middle of its own segment, and `ring_fit_error_pct` is the worst difference of the model's κi and κp from two-sided ngspice runs at the lock points (±10 mV in VINT, ±30 mV in VPROP). The bandwidth is the −3 dB point of the model's reference-to-output phase transfer and must agree with the budget within 10 % (9.70, 9.34 and 9.65 MHz in the CI run of ad97c92). With the ring measured band by band the model's κi at 4.0125 GHz rose from 1.12 to 1.57 /V at typical, the phase margin fell from 68.0° to 62.3° and the bandwidth rose from 8.62 to 9.28 MHz. Lock time is set by the LMS calibration, which ends about 21.7 µs after reset at every channel and corner.

The model bench also measures the proportional pump's charge against pulse width from PFD-driven runs over 5 to 50 ps of error at each lock point and prints it as the incremental current over each span. The model's proportional pump keeps one current a code, because with the measured table in the model its bandwidth at typical fell to 8.41 MHz against the budget's 9.88 MHz, past the bench's 10 % agreement (case charge_table in `signoff/pending`). The bias model rises with a 15 ns time constant after EN, as the VPM tap's precharge does on transistors, and the model's cold starts run with that rise. Figures in this page that name the CI run of ad97c92 predate the pump, bias and logic repairs.
