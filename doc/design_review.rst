Design review
=============

The plan was reviewed before design work by reading the requirements and the plan only, and by working concrete cases through it by hand. The table keeps each failing case that held, its severity, the fix now in the design, and the test or run that covers it. A finding is of high severity where a row of the specification could fail or a figure could be untrue, of medium severity where it costs margin, run time or clarity with every row still true, and of low severity otherwise; the rows that it touches follow in parentheses. A finding whose test comes with a part that is not built yet is marked open, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-1
     - A header carrying most of the ring current gives an integral gain near 1.5 /V, not 0.19 /V, so the zero and phase margin move far off and the top bands could leave gaps.
     - High (phase margin, bandwidth, band overlap)
     - Integral gain taken as about 1.5 /V at VMID. Ii = 10 uA on Ci = 10 pF. Bands span several steps and lock points lie within half a step of VMID.
     - ``ring`` bench prints the integral and proportional gains at VMID and the span in adjacent steps for every band. The model bench prints the fitted gains, the zero and the phase margin at every corner (62.5, 64.3 and 60.3 degrees at the worst channel at typical, slow and fast in the CI run of the README).
   * - DR-2
     - With fc = 8 MHz and fz = fc/4 the closed-loop bandwidth is 13.5 MHz because of peaking.
     - High (bandwidth at every corner)
     - K = 0.157 (fc 6.5 MHz) and fz = 1.56 MHz give 9.8 MHz and 65 degrees.
     - Model bench: bandwidth from the model's phase transfer at eleven modulation frequencies (9.34, 8.78 and 9.26 MHz at typical, slow and fast in the CI run of the README) against the linear budget within 10 % (9.88, 9.35 and 9.76 MHz), and the phase margin, at every corner.
   * - DR-3
     - A short gain count at VMID knows the proportional gain only to about 10 %, so K lands up to 29 % off.
     - High (bandwidth)
     - Count after phase lock with the integral pump held, at VPM -/+ 80 mV over 1024 cycles, 4-bit geometric trim.
     - The sequencer counts K with the proportional pump driven by FUP and FDN (DR-29) and sets a 16-step TRIM (``pll_seq_tb``). The model bench's cold starts land K at 0.155 to 0.159. ``make review`` runs the count at the kappa_p, Ip and Rp extremes (K within −1.7 to +2.5 % of its target at typical, see DR-23).
   * - DR-4
     - The DTC LSB scales with rscale times cscale, so a 3.5 ps LSB spans only 321 ps at the fast corner.
     - High (dtc_range at fast)
     - LSB 3.85 ps at typical.
     - ``dtc`` bench at every corner (row dtc_range). The model bench calibrates 3.0125 GHz at fast within 0.44 % of a period with no saturation flag.
   * - DR-5
     - A code launched just after REF_D crosses gives REF_D a second edge at an accumulator wrap.
     - High (lock rows)
     - Code computed one cycle ahead and registered on FB. The DTC latches CODE while REF is high and switches its bank only in reset.
     - ``dtc`` bench steps CODE from 4 to 71 at 100 ps after REF_D and prints the least and most REF_D edges in a cycle (1 and 1 at every corner).
   * - DR-6
     - SIGN was held only while REF_D was high, so the FB-domain flop read a value in flight.
     - High (dtc_gain_error)
     - SIGN retimed on the falling edge of REF_D.
     - ``pfd`` bench steps FB early and late by 1 to 6 ps about the sampler's offset and reads SIGN with a kit flip-flop clocked by FB.
   * - DR-7
     - When the reference stops, DN stays on until the monitor reacts and the output moves by 3 to 6 %.
     - High (lor_hold)
     - PFD watchdog, armed once locked, stops both pumps after 0.5 ns.
     - ``pfd`` bench prints the watchdog time. The model bench stops the reference at eight phases at every corner, and the worst single output period moves by 1.26, 0.98 and 1.62 % at typical, slow and fast (CI run of the README).
   * - DR-8
     - A binary band search can leave the target a full step above the band, so VINT rails for some channels.
     - High (lock_time, lor_relock)
     - Bands span several steps and the search also counts the next band up.
     - Band search counts the next band up and keeps the nearer (``pll_seq_tb``). The logic bench and the model bench cold-start the five channels of the plan. ``make review`` cold-starts 16 channels spread across the band step that holds 4.0125 GHz at slow and at fast: all 32 lock by 21.73 µs, the worst lock point 0.469 of a step below VMID (slow, 3754.959 MHz, band 14).
   * - DR-9
     - On an integer channel SIGN is constant, so a lock condition on a toggling SIGN never holds.
     - High (logic_bench)
     - Lock declared on 32 reference toggle intervals of exactly 4 FB cycles.
     - ``lock_detect`` declares lock on 32 intervals of exactly 4 FB cycles, and a stuck SIGN flags a stalled calibration only (``lock_detect_tb``, ``pll_seq_tb``). The logic bench locks the 4.0 GHz integer channel with a 2 ps sampler offset.
   * - DR-10
     - Near integer channels sign-LMS correlation turns negative and g runs to a rail.
     - High (dtc_gain_error, lock_time)
     - Calibrate at frac -/+ 1/8, scale g, then move to the channel.
     - Near-integer channels calibrate 1/8 away and scale g (``pll_seq_tb``). The model bench calibrates 3.003125 and 4.000625 GHz at every corner, and the logic bench runs frac = 2^-16.
   * - DR-11
     - Ci = 2 pF allowed only 1.5 nA of leakage for a 1 % hold over 10 us.
     - High (lor_hold)
     - Ci = 10 pF. Integral pump switches leak at most 5 nA at 105 C.
     - ``pump`` bench prints the held leakage with the ring on VINT at each corner (1.86 nA at slow). The model bench's loss-of-reference runs include the fitted leakage.
   * - DR-12
     - The reference monitor counting during band search sees false losses.
     - High (start-up)
     - Monitor acts in closed-loop states only.
     - ``ref_monitor`` acts in the closed-loop states with a 5-cycle timeout and in the counting states with a 16-cycle timeout (``ref_monitor_tb`` at 500 MHz). The logic bench stops the reference in every state.
   * - DR-13
     - A 300 ns whole-loop run needs about 30 minutes a corner, so CI could pass its time.
     - Medium (CI time)
     - 20 ns of the whole loop timed at each corner first, and the lock run sized from it.
     - Held 20 ns runs and the lock bench's own CPU time at each corner in the README, and CI wall time printed by ``.ci/run``. The one-run lock bench takes 49.7 to 56.1 CPU minutes a corner, and neither two-run form built so far is cheaper (DR-32).

Second reading
--------------

A second reading of the plan, by hand and without simulation, found four more cases. Each held for the plan as written, and the logic and the model benches now carry the rule that each asks for. What is still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Rule for the part
     - Test or run, and status
   * - DR-14
     - Locked with ARM high, VDD falls 20 mV in a few ns. With Ci and Cp to ground both headers lose 20 mV of drive, the frequency drops by about 4.6 % and the phase error peaks near 0.86 ns. The watchdog then turns both pumps off, the reference still toggles so no loss is seen, and nothing lowers ARM, so the output stays low until reset.
     - High (lock is lost for good within the supply range)
     - On a watchdog trip or loss of lock while the reference toggles, pll_seq lowers ARM, resets the PFD, relocks and re-arms.
     - ``pll_seq`` lowers ARM and relocks on a loss of lock, and on a watchdog trip while the reference toggles. ``pll_logic`` takes the PFD's latched kill state on its ``trip`` input, and a trip followed by 2 reference toggles lowers ARM, which clears the latch, then relocks and re-arms. A trip from a stopped reference is left to ``ref_monitor`` and the hold (``pll_seq_tb``: ARM low within 40 ns of a trip in lock, relock and ARM high again; a stop trips the watchdog and holds without a relock). With the PFD model's trip wired, the logic bench's 20 mV supply step relocks in the same band 0.60 µs after the step. Open: the supply sensitivity is an estimate.
   * - DR-15
     - The loss timeout of ref_monitor (4 FB cycles without a toggle) equals the normal toggle interval, so one interval of 5 during relock, or a frequency 26 % high after a long outage with leakage, is taken as a loss and the loop freezes for good.
     - High (relock blocked)
     - ref_monitor uses a toggle every 2 reference cycles and flags loss after 5 FB cycles without one, which still meets the 8-period flag limit.
     - ``ref_monitor`` uses a toggle every 2 reference cycles and a 5-cycle timeout (``ref_monitor_tb`` with FB 26 % high and 20 % low). ``make review`` stops the reference for 1 ms in the model at typical with the integral capacitor leaking 0.43 nA (the pump bench's hold leakage) and 5 nA (the switches' bound at 105 °C) of each sign, and every run relocks after the return. The model's ring is flat beyond its fitted VINT range, so a railed VINT moves the output by +13.3 % or −39.1 %, not by the transistor ring's figure (``doc/failures/review-int-pump-rail.md``, where the model's integral pump stuck short of the VDD rail).
   * - DR-16
     - A reference stop during a gain-count or band-search window is not flagged, because ref_monitor acts only in closed-loop states. The count then reads about 2600 instead of 130, TRIM goes to x0.7 and the bandwidth settles near 7.5 MHz, or a wrong band is kept.
     - High (bandwidth, band choice)
     - The reference is monitored in the counting states too, with a timeout that suits their FB frequency. On loss the count is discarded and repeated after the return.
     - The counting states are monitored and an interrupted count is repeated (``pll_seq_tb``), and the logic bench stops the reference in every state. While ARM is low, ``ref_monitor`` flags loss after 3 FB cycles without a toggle instead of 5, because the unwatched pumps slow FB (``ref_monitor_tb``: FB 25 % slow after the stop is flagged within 6 periods, FB 45 % high and 20 % low are not flagged). A stop while locking is flagged after 5.6 periods against 8, and the output moves about −6 % before the hold.
   * - DR-17
     - At the first missing reference edge DN also drives the proportional pump for 0.5 ns before the watchdog acts, which moves the output by 2.4 % at typical and 3.2 % at fast for several output periods. An average over one FB cycle hides it (2.0 %).
     - High (lor_hold)
     - While ARM is high each proportional pulse ends after 0.25 ns, without latching. The drift is measured on single output periods from the first missing edge.
     - The PFD gives the proportional pump its own commands UPP and DNP. While ARM is high each ends 0.25 ns after it starts, timed by an RC on a MOS gate that is emptied after every pulse, so nothing latches. The integral pump keeps the full pulse and the watchdog. The pfd bench measures 0.249, 0.269 and 0.243 ns at typical, slow and fast, and with ARM low the copies follow the full pulse within 2.9 ps. At the first missing reference edge the VPROP step falls from 25.9 to 13.2 mV at typical (a scratch deck of the bias, PFD and pumps). The model bench reads ``lor_drift_pct`` on single output periods from the stop to the return (``output_period_monitor``, ``tests/test_model_meas.py``): 1.17, 0.93 and 1.52 % at typical, slow and fast in working runs of 2026-12-21, set by the first output period after the limited DN pulse.

Review of the first loop
------------------------

The first landing was read again as a design review, with short confirming runs and whole-loop timing runs at the typical corner. The cases below held. Those that the lock row depends on are fixed, and the rest stand open in ``signoff/pending`` under their case keys.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-18
     - The whole loop ran at 233 CPU s a simulated ns, because the kit's extracted buffer cells at the logic interface cost about 15 Newton iterations a time point.
     - High (lock rows, model agreement)
     - The logic's bridges and the bench sources drive the blocks through ``driver``, two inverters of kit devices with a wire load. Loop runs use a 2.5 ps maximum step.
     - CPU s a simulated ns at each corner with d_cosim in the README. ``tests/test_lock_step.py`` runs the held loop at 2.5 ps and 1 ps and checks FB and REF_D edges within 0.5 ps and the ring period within 0.05 % (0.22 ps, 0.09 ps and 0.036 %; 3 ps gave 0.56 ps and 0.057 %).
   * - DR-19
     - Every 20 ns loop run aborted with a time step too small on a source edge or the stop time, because breakpoints merge only within 2e-22 s.
     - High (every loop row)
     - ``.options minbreak=1e-16`` in every transient of the loop and bridge decks, and stop times off the step grid.
     - The lock bench's runs at typical and slow end without an abort in the CI run of 58e5f9f. At fast the release run stopped with a time step too small 143.6 ns in and was repeated from the same held state at 2.4 ps, which passed. ``tests/test_ngspice.py`` holds each abort pattern of the runner.
   * - DR-20
     - The lock figure was printed only when the last 20 errors lay within 5 ps of their own mean, and was the rms about that mean, so a loop settled at 40 ps printed 1 ps.
     - High (untrue lock rows)
     - ``phase_error_ps`` is the rms about zero of the last 20 REF_D-to-FB differences, printed whether or not the loop settled, with the mean and the settling time. The bench fails only on an abort or a missing measure.
     - ``test_lock_figures_constant_offset`` (40 ps gives 40) and ``test_lock_figures_never_settled`` (a large figure and no exception).
   * - DR-21
     - Loop decks started from zero, and IBN stays at a third of its current for about 150 ns, so a loop released at 11 ns has a third of its gain.
     - High (untrue lock and agreement figures)
     - Loop decks start from the operating point, with ``.ic`` on VINT and VPROP. The runner accepts the operating point's stepping warnings only when the operating point was found.
     - The lock bench prints IBN and IBP at release against the bias block's own operating point and fails beyond 1 %.
   * - DR-22
     - Under 10 mV threshold mismatch the pump mirrors move 27 % a device, beyond the reach of BAL and TRIM.
     - High (dtc_gain_error, bandwidth, reference_spur)
     - Mirrors redesigned and BAL and TRIM sized from a fixed-seed mismatch run.
     - ``pump_mismatch`` bench over 20 named seeds: BAL reach 4.96 sigma and TRIM reach 7.31 sigma (Ip·Rp sigma 3.9 %), both met (project rows pump_bal_reach and pump_trim_reach), after the proportional pump's first stage was built of 18 one-fin units with the TRIM legs beside it (``doc/failures/pump-trim-reach.md``).
   * - DR-23
     - One PRESET net drives both pumps, so the gain count ties VINT to VMID and misses Ip.
     - High (bandwidth)
     - Separate preset inputs, and a count of K itself.
     - The two pumps have their own preset inputs, and the model bench's gain count lands K at 0.155 to 0.159 at every corner. ``make review`` runs the count with kappa_p ×0.8 and ×1.2, Ip ×0.86 and ×1.14 and Rp ×0.85 and ×1.15 at typical, and K lands within −2.3 to +2.5 % of its target. TRIM reaches code 0 at kappa_p ×1.2 and Rp ×1.15, so little room is left downward.
   * - DR-24
     - The integral pump's UP and DN paths switch in different orders and deliver unequal charge a pulse.
     - High (dtc_gain_error)
     - Equal gate counts and switching order on both paths.
     - ``pfd_pump`` bench, with the ring on VINT and VPROP, at offsets of ±5 ps prints the VINT change a cycle and its zero crossing (project row pfd_pump_zero): +0.34, +0.05 and +0.83 ps at VMID at typical, slow and fast in the CI run of 58e5f9f, and at the lock points of the extreme channels as under DR-49.
   * - DR-25
     - Block benches feed blocks what they never see (DC pump commands, a full-swing output gate clock, an ideal DTC bias, 2 ns FB pulses, ARM low, a slow SIGN sweep).
     - High (untrue block figures)
     - Each block driven by its real neighbour or a real-edge source of the same swing and width, and loaded by its next stage.
     - Rerun: the dtc, pfd and ring benches are driven and loaded as in the loop, the pump bench clocks the output gate at the PH4 swing with the ring on VINT, and the loop decks raise ARM at release. The divider bench drives P through the logic's kit-device drivers and 200 Ω, loads FB with the PFD and PH4 with the output gate, and clocks its ratio runs from a source of the loaded ring's measured PH0 swing, edges and period. The ``pfd_pump`` bench loads VINT and VPROP with the ring and lets VINT float on Ci from its preset.
   * - DR-26
     - The DTC bench takes each code's delay from the next REF_D edge it finds, so a dropped edge adds 4 ns and can meet dtc_range.
     - High (untrue dtc_range)
     - Each delay measured inside its own reference cycle, and a missing edge fails.
     - The dtc bench measures each delay from the REF edge of its cycle to the one REF_D edge inside it and fails when a cycle holds none or two (``tests/test_dtc_meas.py``).
   * - DR-27
     - Planted bugs that the tests missed, measurement code inside bench scripts, absolute tolerances that hide picoseconds, garbled input that returned values, and a bridge test that a missing model file satisfied.
     - High (untrue figures)
     - Measurement code in the measurement package with tests, relative tolerances, garbled input raises, each abort pattern tested.
     - The ring, dtc, divider, pfd, pump and lock measurement code is in ``pllsim`` with tests of known answers, both orders, NaN, reversed time and dead outputs, relative tolerances, and each abort pattern of the runner. Every reader is in ``pllsim.wrdata`` and every measurement raises ``pllsim.errors.MeasurementError``. The runner also fails on a d_cosim port-count mismatch and on a .vvp it cannot open.
   * - DR-28
     - The pending list kept reasons that later runs had overturned.
     - High (untrue pending list)
     - Pending rows rewritten from the last runs at each landing.
     - ``signoff/pending`` rewritten from the runs named in the README.
   * - DR-29
     - With only the integral pump held the loop stays closed through the proportional path, so the gain count reads zero.
     - High (bandwidth)
     - PFD cut off both pumps during the count, and the proportional pump's own switches driven for half of each cycle.
     - ``pll_seq`` cuts the PFD off the proportional pump, holds the integral pump, lowers ARM and masks loss of lock during the count (``pll_seq_tb``). The model bench's cold starts count K at every corner. ``make review`` applies the 20 seeds of the pump_mismatch bench to the model's pumps (integral UP by each seed's UP/DN ratio, both proportional currents by its Ip·Rp), and the count lands K within −2.35 % (oak) to +1.72 % at typical.
   * - DR-30
     - One count and an open-loop TRIM move land K only within 4.5 % before leg mismatch.
     - High (bandwidth at slow)
     - Count again at the chosen code and correct by one code, TRIM legs from unit instances.
     - The second count at the chosen code and the one-code correction are built (``pll_seq_tb``), and the TRIM legs are unit instances. ``make review`` runs the seeds of lowest and highest Ip·Rp (cedar and spruce) at slow: K −1.22 and +0.65 %, bandwidth 8.61 and 8.66 MHz after trim.
   * - DR-31
     - The agreement figure as the largest raw difference of two step responses measures start conditions.
     - High (untrue model_agreement)
     - K, integral strength, static offset and release frequency error fitted to each response.
     - ``pllsim/step_fit.py`` with ``tests/test_step_fit.py`` (known K and integral strength from synthetic responses of 10 and 40 cycles). The lock bench measures and fits every block at its corner, runs the model from the same presets with the same step, and prints ``step_error_30_pct`` and ``step_error_40_pct`` from fits over 30 and 40 cycles after release, ``step_error_pct`` being the larger. Ten transistor cycles leave the integral strength undetermined, so the ten-cycle form was dropped. The figures of the CI run of the README are under DR-58.
   * - DR-32
     - The whole loop with d_cosim costs 10 to 15 CPU s a simulated ns, so a 200 ns run passes 30 minutes.
     - Medium (CPU time)
     - A short hold and 42 cycles after release, enough for the lock figure and a step fit, and the two-run form where it would save the time.
     - CPU s a simulated ns at each corner with d_cosim in the README. The two-run form was built and run: with the ring and divider as stand-ins the loop still cost 12 to 15 CPU s a simulated ns, because the PFD, pumps, DTC and bias hold three quarters of the devices, and d_cosim hit Icarus time reversals at typical. A settling run with the ring as a digital oscillator and no ring-frequency node then aborted at 5 ps and above at the transistor PFD's input edges and cost 6.8 to 8.9 CPU s a simulated ns at 3 and 2.5 ps (``doc/failures/lock-two-run.md``). The one-run form serves at every corner. Open: the lock bench takes 49.7 to 56.1 CPU minutes a corner in the CI run of ad97c92.
   * - DR-33
     - At slow with TRIM at its middle code the loop is still 5 ps off after 200 ns.
     - Medium (false failure of lock_corners at slow)
     - TRIM preset from the pump bench's Ip·Rp and the ring's proportional gain, and the release VINT from the held run's frequency.
     - The lock bench presets the band, TRIM and BAL from the block fits at its corner (TRIM from the fitted Ip·Rp and the ring run's kappa_p, ``preset_k`` 0.156 to 0.159) and sets the release VINT from the held run's frequency, and prints the remaining error.

Review of the calibrated loop
-----------------------------

The landings that brought the logic, the real-number model and the lock bench at every corner were read again as a design review, with a short transistor run, fine ring runs, planted bugs in the measurement code, the model and the logic, a reproduction of the abort at fast and timing runs. The figures below come from the working runs of 2026-12-21 (``signoff sim`` of one bench at one corner) unless the README's CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-34
     - The model's ring curve had five VINT points, measured at bands 0, 5, 10 and 15 and scaled to the others, with a one-sided kappa_p at VMID. At the typical lock point the model's kappa_i was 1.12 /V against 1.56 /V from a two-sided ngspice run.
     - High (model_agreement, bandwidth, phase margin)
     - Every band measured on its own on a coarse VINT grid with points about each channel's lock point, the model's table centred on the lock points, kappa_p two-sided at the lock point.
     - The model bench runs two-sided ngspice points at the lock point of each of its channels and prints ``ring_fit_error_pct``, the worst difference of the model's kappa_i and kappa_p from them, held by the project row ``ring_fit`` at 3 % (1.28, 1.38 and 1.35 % at typical, slow and fast in the CI run). ``tests/test_fit.py`` and ``tests/test_ring_meas.py`` check the table and the two-sided slopes.
   * - DR-35
     - The model took both pumps' currents at VINT = VMID and VPROP = VPM. Driven by the PFD at the lock point the integral pump moves VINT 1.03 to 1.12 uV per ps against the model's 1.00, and its zero crossing moves by 1.5 ps.
     - High (model_agreement)
     - The model's pump tables are scaled at every code to PFD-driven runs at each lock band's lock point, 5 ps either side of zero.
     - Model bench (``doc/failures/model-pump-lock-point.md``). Open: on transistors the gain count runs on long forced pulses that carry the DC currents, so the counted K is about 9 % below the loop's own K in band 11 at typical, while the model's count sees the pulse currents.
   * - DR-36
     - The step fit's loop had no proportional filter, while Rp·Cp is 3 ns against a 4 ns period, so the fit overstated the integral strength 1.2 to 1.3 times.
     - High (model_agreement)
     - The fit carries exp(−T/(Rp·Cp)) of each kick into the following cycles, with the corner's fitted Rp·Cp.
     - ``tests/test_step_fit.py`` fits responses of a charge-pump loop stepped in time at 1 ps outside the fit, for 10 and 40 cycles, and fails a late integral path, a factor of 2, a swapped sign and a missing or wrong spill.
   * - DR-37
     - At slow the fit held a release frequency error of −85.6 ppm, while the held run and its VINT correction implied about zero.
     - High (model_agreement at slow)
     - VPROP starts at the bias block's own VPM, the release error is read over the last 6 ns before release in both runs, and the fit holds it only where they agree within 20 ppm.
     - The lock bench prints both figures and a note when the fit frees the error (``tests/test_lock_meas.py``, ``doc/failures/lock-release-drift.md``). The VINT correction itself is now taken from the same 6 ns window before release, not from the whole held run, which at slow read −399 ppm against the window's −196 ppm while the ring still settled (``tests/test_lock_meas.py`` with a settling ring).
   * - DR-38
     - G_INIT was written from each corner's own fitted LSB, so a dead LMS passed 17 of 19 logic cases and the model rows could not fail.
     - High (dtc_gain_error and lock_time cannot fail)
     - G_INIT from one design LSB (3.87 ps, the typical corner's) at every corner. The logic bench also starts from G_INIT +15 % and −15 % at 4.1 GHz.
     - Model bench rows from the fixed G_INIT at every corner (CI run: dtc_gain_error 0.77, 1.98 and 0.33 %, lock_time 21.7 µs). Logic bench cases ``g_init_plus_15_percent`` and ``g_init_minus_15_percent`` (calibrated at 21.1 µs). The logic fault ``tests/faults/lms_dead.patch`` fails three logic cases.
   * - DR-39
     - With the reference stopped in the band-count, gain-count and gain-trim states, loss was flagged after 14.7, 22.1 and 16.9 reference periods.
     - High (lor_flag in three states)
     - The counting timeout is the widest of the last two toggle intervals in FB cycles and half as much again, two cycles longer while a raised band settles.
     - ``ref_monitor_tb``, ``pll_seq_tb`` and the logic bench, which stops the reference in every state and judges 8 periods in each (5.0, 5.8 and 3.2 periods in the CI run) and the hold on single output periods (``doc/failures/logic-count-loss-timeout.md``).
   * - DR-40
     - Absolute tolerances of 1e-12 on values in seconds and coulombs, step-fit tests that only round-trip, and no test of the PFD model's limiter or SIGN timing.
     - High (untrue figures)
     - Explicit absolute tolerances, a step-fit test against an independent response, NaN rows raise, tests of the PFD model.
     - 85 assert sites carry an explicit tolerance, and a factor of 2 now fails at every one. ``tests/test_pfd_model.py`` fails crossed limiters and a SIGN retimed late. ``tests/test_wrdata.py`` covers non-finite rows, and ``tests/test_model_run.py`` a relative run folder.
   * - DR-41
     - At fast the release run stopped 31.9 ns in with a time step too small as CODE switched into the DTC, and every retry was singular.
     - High (lock_corners and model_agreement have no value at fast)
     - P and CODE reach the blocks through ``logic_output``, a kit-device copy of the logic's INVx1 output stage with its wire load. The PFD's phase flops start cleared. A release run that stops is repeated once at a 2.4 ps step, and a second stop fails the bench.
     - Lock bench at fast (``release_repeats`` printed, ``tests/test_lock_meas.py``, ``doc/failures/lock-fast-abort.md``).
   * - DR-42
     - The lock bench took about 63 CPU minutes a corner, 10 to 14 of them in refitting every block.
     - Medium (lock bench past 30 CPU minutes a corner)
     - Fits from ``lock_parameters`` (the chosen band's curve only), 40 cycles after release, the CPU of each part printed.
     - Lock bench CPU in the README. The lock band's ring runs once with the loop's loads and serves both the model and the presets, the DTC runs at 16 codes, the PFD's fit at a 1 ns period, and the held part is carried on into the release in one ngspice session instead of being run twice, which took the bench from 62 to 67 CPU minutes a corner to 52.0, 54.1 and 53.6 at typical, slow and fast in the CI run of 61aeed9 (``doc/failures/lock-bench-cpu.md``). A held part that finds no operating point under KLU is run apart from the release, since the session carried on from the default solver's operating point never corrected at slow (``doc/failures/lock-carried-slow.md``). Open: the release run of 164 ns is four fifths of the bench, which stays past 30 CPU minutes a corner.

Five findings concern rows that later work builds. They stay open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-43
     - VPM noise lands on the proportional header through Rp and Cp, about 3.2 ps of a 3.6 to 4.1 ps estimate at slow, and the unused VPM_LO and VPM_HI buffers draw about 70 µA.
     - Medium (jitter margin)
     - About 10 pF on tap_pm, the unused buffers' current spent on a quieter VPM buffer, optionally a filter before the Rp and Cp return.
     - Jitter budget by source. Open.
   * - DR-44
     - The DTC's one-fin threshold inverter on a slow RC ramp gives 2.3 ps an edge at typical and about 3.4 at slow, where one .noise point gives 0.72 ps.
     - High (jitter)
     - Integrate the stage's noise over the ramp, trip lower on the ramp or use a larger first stage.
     - Jitter budget by source. Open.
   * - DR-45
     - With doubled wire loads the divider's highest working frequency at typical falls from 12 to 13 GHz to 9 to 10 GHz.
     - Medium (divider margin at 0.3 fF)
     - Wider x stack and output stages, or tailb decoded ahead.
     - Divider bench at slow and fast with cwire = 0.3 fF. Open.
   * - DR-46
     - The reference spur is estimated at −61 to −56 dBc, near the edge error of a 2.5 ps step.
     - High (untrue reference_spur)
     - The spur bench shows its own floor with the pumps held and removes the settling trend.
     - Spur bench prints its floor. Open.
   * - DR-47
     - In the band search FB runs at the trial band's frequency over N, up to 416 MHz at typical and 873 MHz at fast with VINT at its low end, against a 250 MHz constraint.
     - High (logic function during band search)
     - Constrain the flow at the highest FB the sequencer can produce, or keep FB within the constraint by design, and state the highest FB in the datasheet.
     - Flow bench slack at the stated clock. Open.

The review of the locked corners, circuits, model, logic and documents found the following. Its later findings on the parts still to be built (DR-60 to DR-64 and DR-69 to DR-71) stand with those parts in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR-48
     - The proportional pump's null sat 6.5 to 9.4 ps from the integral pump's, because its steering was the arrangement that the integral pump's dump-order fix removed. The split set the loop's static offset and a steady proportional kick of about 1.1 ps a cycle that starts at release and was fitted as integral action.
     - High (model_agreement, lock rows)
     - The proportional pump has the integral pump's switch section at twice its current, with EN, CUT, FUP and FDN formed ahead of the NAND2, and the PFD's proportional drivers went from 3 to 6 fins (``doc/failures/pump-prop-null.md``).
     - Project row pfd_pump_prop_zero (±2 ps) beside pfd_pump_zero, at VMID and at the lock VINT of the 3.0 and 4.5 GHz channels at every corner. Proportional null −0.50, −1.18 and +0.25 ps at VMID and within −1.77 to +0.06 ps at the extreme channels' lock points in the CI run of 58e5f9f, so the row holds at every corner. The phase error at typical fell from 5.84 to 3.03 ps.
   * - DR-49
     - The integral pump's steering nodes idled at VMID, so its null moved by about −0.29 ps/mV of VINT − VMID, to −18.7 ps at the 4.4875 GHz channel's lock point at slow.
     - High (BAL reach at far lock points, dtc_gain_error)
     - The idle currents return into a unity-gain follower of VINT whose input pair and degenerated load are eight units a side, with 5 pF on the dump node as its dominant pole (``doc/failures/pump-int-vint-null.md``).
     - pfd_pump bench at the lock VINT of the extreme channels at every corner, judged by pfd_pump_zero. With the follower the null moves by +0.001 ps/mV at typical and −0.007 ps/mV at slow over VMID ± 60 mV (a copy of the bench, 2026-12-22). Open at slow: at the 4.5 GHz channel's lock point (band 15, VINT 0.366 V) the integral null is −21.6 ps, where the pump's slope falls to 40 % of its value at VMID, which is not diagnosed (``signoff/pending``, pfd_pump_zero).
   * - DR-50
     - At slow process, 0 °C and 0.665 V, TRIM at code 0 leaves K at 0.168 to 0.185 against 0.157, and the budget's bandwidth reaches 12.4 MHz.
     - High (bandwidth at a crossing)
     - A fifth TRIM bit down to about ×0.55 at the present step.
     - Open. TRIM is still four bits, so the bandwidth row is missed at this crossing by the budget's 12.4 MHz (``signoff/pending``, bandwidth-slow_cold_low). The model bench has not been run there.
   * - DR-51
     - ``.noise`` at slow gave VPROP 60 nV/√Hz from 1 to 50 MHz with an unfiltered ladder tap, about 3.8 ps of the 5 ps jitter row by itself.
     - High (jitter)
     - 10 pF on the VPM tap, precharged for about 200 ns after EN from a low-impedance copy, the unused VPM_LO and VPM_HI buffers' current spent on the VPM buffer's input pair, and the bias model given the same rise (``doc/failures/bias-precharge-leak.md``).
     - Project row vprop_noise (at most 40 nV/√Hz at 1 MHz at slow, ``.noise`` with the default solver). ``.noise`` of VPROP at 1 MHz at slow gives 20.6 nV/√Hz against 60.8 before the change (vprop_noise bench, 2026-12-22).
   * - DR-52
     - After the first lock every relock ran in LOCKING with ARM low and the output gate open, so a reference stop there moved single output periods by up to −19.4 %.
     - High (lor_hold)
     - After the first lock every relock runs armed through a REALIGN state: HOLD rises and PEN falls, ARM is low for one FB cycle while SYNC holds the divider, and the divider restarts on REF_D before the pumps are enabled. An assertion fails if the loop runs unarmed with the gate open (``doc/failures/logic-sync-restart.md``). SYNC is not connected in ``pll_core``, so the realignment exists in the model only.
     - Logic bench: a 1 ns phase step, a 20 mV supply step and a 10 µs stop after lock, each relocking armed, and stops after a trip, after the supply step and during the relock, with the hold judged whenever the gate is open. All pass on the typical fit and on the slow and fast fits of the repaired circuits (logic bench, 34 cases, 2026-12-22); the relock after a 1 ns phase step took 0.58 µs and every output period stayed between 245.4 and 252.2 ps while the gate was open. Open (``signoff/pending``, case sync_unconnected).
   * - DR-53
     - calibration_out_of_reach and offset_out_of_reach ended in LOCKED with cal_done set, and LOCKING had no time-out.
     - High (a failed calibration reads as done)
     - Sticky calibration-failed and trim-at-rail status bits (STATUS bits 13 and 14) withhold cal_done, and a relock that has not locked within 8 µs closes the gate and searches the bands again.
     - Logic bench: both failed calibrations end with cal_done 0 and the failure bit set, and a proportional pump at half current sets the trim-at-rail bit. All pass. The model bench now shows the bit at work: at 4.4875 GHz at slow and at three channels at fast the gain count drives TRIM to code 0, and cal_done is withheld (lock_time in ``signoff/pending``, DR-50).
   * - DR-54
     - A refused write was forgotten at the next write, so NINT = 18 refused and then FRAC = 0 accepted locked the loop at 4.000000 GHz with no flag, and fields read by FB flops were accepted while running without a synchroniser.
     - High (wrong channel without a flag, torn register loads)
     - The refused bit stays until software writes 1 to STATUS bit 6, and the refused address is kept at address 15. The channel is checked as one pair at START. Fields that FB logic reads are refused while running, and BAND, TRIM, BAL and MANUAL reach FB in manual mode through a filter that passes a value seen alike on two FB edges.
     - Logic bench: NINT written before FRAC, a write after a refused one, and a field written while running. All pass (logic bench, 2026-12-22).
   * - DR-55
     - The README carried bench method and run history, and the datasheet, review table and pending list mixed figures of several runs.
     - Medium (untrue documents)
     - The README is the IP's front page under about 1,000 words, the bench methods moved to ``doc/lock-bench.md``, ``doc/model-bench.md`` and ``doc/simulation-time.md``, and the datasheet, this table and the pending list take their figures from the CI run that the README names.
     - The README, datasheet, this table and ``signoff/pending`` take their figures from the CI run of 58e5f9f or name their own runs.
   * - DR-56
     - ``model_meas.bandwidth_hz`` taking the first −3 dB crossing instead of the last passed every test, because the test's response fell only once.
     - Medium (untrue bandwidth)
     - A test whose response dips below −3 dB and recovers before its final fall.
     - ``tests/test_bandwidth_dip.py``, which also applies the first-crossing bug (``tests/faults/bandwidth_first_crossing.patch``) to a copy and checks that the dip case catches it.
   * - DR-57
     - 240 of the loop's 1,021 transistors were identical static units in parallel, and no file wrote a repeated group once.
     - Medium (lock bench cost, style)
     - Units that switch together are merged into one device with the summed fins and a comment ``N units of GROUP``, and the ring's stage and band slice and the proportional pump's static inverters are unit subcircuits. pump_prop went from 213 to 69 transistors before its new switch section (81 after), pump_int from 110 to 54 before its follower (61 after) and bias from 89 to 49 before the VPM change (44 after). Every pump and DTC figure agreed within 0.01 % after the merge alone (pump and dtc benches at typical, 2026-12-22).
     - Lock bench CPU a simulated ns before and after (README). The released lock run at typical took 7.25 CPU s a simulated ns before the merge (a run of the unchanged netlists, 2026-12-22) and 5.81 in the CI run of 58e5f9f, and the bench 20.7 CPU minutes.
   * - DR-58
     - The held fit read the transistor loop's integral strength 13 to 75 % above the model's, mostly from the proportional pump's kick at release, and the model's fit left free a static offset that the bench knows.
     - High (model_agreement)
     - The nulls are together (DR-48). The model's fit holds its static error, the release frequency error is judged on its trend across the held window, and the bench prints the fits over 30 and 40 cycles, with step_error_pct the larger.
     - Lock bench at every corner. Open. In the CI run of 58e5f9f step_error_30_pct and step_error_40_pct are 21.1 and 18.8 % at typical and 14.8 and 29.8 % at fast, and slow gives no value because its loop did not lock (``signoff/pending``, lock_corners and model_agreement).
   * - DR-59
     - K on transistors was 11 to 15 % below the model's, because the model took one current a code for every pulse width.
     - High (model_agreement)
     - The model bench measures the proportional pump's charge from PFD-driven runs over ±5 to ±50 ps at the lock point and prints it. The model's proportional pump can add the measured charge beyond the code's current at the end of each pulse pair (``tests/test_model_run.py``), but the bench does not give it the table.
     - Model bench at every corner. The charge against pulse width is measured and printed, but the model keeps one current a code: with the table its bandwidth fell 15 % below the budget's (case charge_table). Over 30 cycles the transistor loop's K is 0.133 at typical against the model's 0.156 in the CI run of 58e5f9f. Open.
   * - DR-65
     - Sixteen geometric TRIM codes over ×0.55 to ×1.4 would make each step 6.4 % and break the sequencer's one-step window.
     - High (bandwidth)
     - A fifth TRIM bit at the present 2^(1/15) step, codes 0 to 20, reset code 13.
     - Open, with DR-50.
   * - DR-66
     - 10 pF on the ladder tap settles in 0.6 to 1.2 µs against the band search's 100 ns, and the bias model set VMID and VPM at once.
     - High (cold start)
     - The tap is precharged for about 200 ns after EN, and the bias model rises with a 15 ns time constant.
     - Scratch start-up decks at typical and slow put VPM within 1 % 62 to 81 ns after EN (2026-12-22, schematic). The model's cold starts run with the rise.
   * - DR-67
     - Relocking armed needs the watchdog's latch cleared and FB realigned, and mmd had no realign input.
     - High (lor_hold, output clock)
     - mmd has a SYNC input that stops its clock after the next FB edge and restarts it at the next REF_D rise. The model divider restarts at the second REF_D edge of the hold and ends a hold by itself after two division cycles (``doc/failures/logic-sync-restart.md``).
     - Divider bench SYNC run (sync_restart_ps) and the logic bench's relock cases. Open: the transistor divider restarts at the first REF_D edge and has no time-out (case sync_restart).
   * - DR-68
     - One offset a device line would give a merged device one draw for n units, and fewer draws would reshuffle every seed.
     - Medium (pump_bal_reach, pump_trim_reach)
     - A merged device of n units takes the mean of its units' draws in the original order, unit-subcircuit instances are drawn one by one, and the follower's pair and load are eight units each.
     - pump_mismatch at typical: BAL and TRIM reach 4.96 and 7.31 sigma before the merge and 4.97 and 7.52 after it (2026-12-22). After the VPM change, 3.76 and 4.95 sigma (2026-12-22), both above 3.5 but lower than the merge alone gave, and not traced (``signoff/pending``, case vprop_noise_mismatch).
