Design review
=============

The plan was reviewed before design work by reading the requirements and the plan only, and by working concrete cases through it by hand. The table keeps each failing case that held, its severity, the fix now in the design, and the test or run that covers it. A finding whose test comes with a part that is not built yet is marked open, and that part stands in ``signoff/pending``.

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
     - phase margin, bandwidth, band overlap
     - Integral gain taken as about 1.5 /V at VMID. Ii = 10 uA on Ci = 10 pF. Bands span several steps and lock points lie within half a step of VMID.
     - ``ring`` bench prints the integral and proportional gains at VMID and the span in adjacent steps for every band. The model's zero and phase margin are open (model not built).
   * - DR-2
     - With fc = 8 MHz and fz = fc/4 the closed-loop bandwidth is 13.5 MHz because of peaking.
     - bandwidth at every corner
     - K = 0.157 (fc 6.5 MHz) and fz = 1.56 MHz give 9.8 MHz and 65 degrees.
     - Open: model bandwidth and phase margin at every corner (model not built).
   * - DR-3
     - A short gain count at VMID knows the proportional gain only to about 10 %, so K lands up to 29 % off.
     - bandwidth
     - Count after phase lock with the integral pump held, at VPM -/+ 80 mV over 1024 cycles, 4-bit geometric trim.
     - Open: model gain count (sequencer and model not built). ``pump_prop`` provides PSEL presets and the 16-step trim, and the ``pump`` bench prints the trim range.
   * - DR-4
     - The DTC LSB scales with rscale times cscale, so a 3.5 ps LSB spans only 321 ps at the fast corner.
     - dtc_range at fast
     - LSB 3.85 ps at typical.
     - ``dtc`` bench at every corner (row dtc_range). Model at 3.0125 GHz fast is open.
   * - DR-5
     - A code launched just after REF_D crosses gives REF_D a second edge at an accumulator wrap.
     - lock rows
     - Code computed one cycle ahead and registered on FB. The DTC latches CODE while REF is high and switches its bank only in reset.
     - ``dtc`` bench steps CODE from 4 to 71 at 100 ps after REF_D and counts REF_D edges per cycle.
   * - DR-6
     - SIGN was held only while REF_D was high, so the FB-domain flop read a value in flight.
     - dtc_gain_error
     - SIGN retimed on the falling edge of REF_D.
     - ``pfd`` bench sweeps FB by -/+ 5 ps about REF_D and reads SIGN with a kit flip-flop clocked by FB.
   * - DR-7
     - When the reference stops, DN stays on until the monitor reacts and the output moves by 3 to 6 %.
     - lor_hold
     - PFD watchdog, armed once locked, stops both pumps after 0.5 ns.
     - ``pfd`` bench prints the watchdog time. The model loss-of-reference runs are open.
   * - DR-8
     - A binary band search can leave the target a full step above the band, so VINT rails for some channels.
     - lock_time, lor_relock
     - Bands span several steps and the search also counts the next band up.
     - ``ring`` bench prints each band's span. Model cold start over 16 channels is open.
   * - DR-9
     - On an integer channel SIGN is constant, so a lock condition on a toggling SIGN never holds.
     - logic_bench
     - Lock declared on 32 reference toggle intervals of exactly 4 FB cycles.
     - Open: logic bench (lock_detect not built).
   * - DR-10
     - Near integer channels sign-LMS correlation turns negative and g runs to a rail.
     - dtc_gain_error, lock_time
     - Calibrate at frac -/+ 1/8, scale g, then move to the channel.
     - Open: model channels 3.003125 and 4.000625 GHz, logic bench at frac = 2^-16.
   * - DR-11
     - Ci = 2 pF allowed only 1.5 nA of leakage for a 1 % hold over 10 us.
     - lor_hold
     - Ci = 10 pF. Integral pump switches leak at most 5 nA at 105 C.
     - ``pump`` bench prints the held leakage at each corner. Model loss of reference at slow is open.
   * - DR-12
     - The reference monitor counting during band search sees false losses.
     - start-up
     - Monitor acts in closed-loop states only.
     - Open: logic bench cold start with the top band first.
   * - DR-13
     - A 300 ns whole-loop run needs about 30 minutes a corner, so CI could pass its time.
     - CI time
     - 20 ns of the whole loop timed at each corner first, and the lock run sized from it.
     - Held 20 ns runs and the lock bench's own CPU time at each corner in the README, and CI wall time printed by ``.ci/run``. The one-run lock bench takes about 51 CPU minutes a corner and the two-run form is not built (DR-32).

Second reading
--------------

A second reading of the plan, by hand and without simulation, found four more cases. Each held for the plan as written. Every part that they touch is either not built yet or not yet exercised by a bench, so each stands open in ``signoff/pending`` with the rule that its part must follow.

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
     - lock is lost for good within the supply range
     - On a watchdog trip or loss of lock while the reference toggles, pll_seq lowers ARM, resets the PFD, relocks and re-arms.
     - Open: a 20 mV supply step in the model bench (pll_seq and model not built).
   * - DR-15
     - The loss timeout of ref_monitor (4 FB cycles without a toggle) equals the normal toggle interval, so one interval of 5 during relock, or a frequency 26 % high after a long outage with leakage, is taken as a loss and the loop freezes for good.
     - relock blocked
     - ref_monitor uses a toggle every 2 reference cycles and flags loss after 5 FB cycles without one, which still meets the 8-period flag limit.
     - Open: model outage of 1 ms with leakage of each sign (ref_monitor and model not built).
   * - DR-16
     - A reference stop during a gain-count or band-search window is not flagged, because ref_monitor acts only in closed-loop states. The count then reads about 2600 instead of 130, TRIM goes to x0.7 and the bandwidth settles near 7.5 MHz, or a wrong band is kept.
     - bandwidth, band choice
     - The reference is monitored in the counting states too, with a timeout that suits their FB frequency. On loss the count is discarded and repeated after the return.
     - Open: a reference stop in each state of the model bench (pll_seq, ref_monitor and model not built).
   * - DR-17
     - At the first missing reference edge DN also drives the proportional pump for 0.5 ns before the watchdog acts, which moves the output by 2.4 % at typical and 3.2 % at fast for several output periods. An average over one FB cycle hides it (2.0 %).
     - lor_hold
     - While ARM is high each proportional pulse ends after 0.25 ns, without latching. The drift is measured on single output periods from the first missing edge.
     - Open: the PFD's proportional pulse limit and the model loss-of-reference run are not built.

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
     - lock rows, model agreement
     - The logic's bridges and the bench sources drive the blocks through ``driver``, two inverters of kit devices with a wire load. Loop runs use a 2 ps maximum step.
     - CPU s a simulated ns at each corner with d_cosim in the README. Open: the check of the chosen step against a 1 ps run of the same deck.
   * - DR-19
     - Every 20 ns loop run aborted with a time step too small on a source edge or the stop time, because breakpoints merge only within 2e-22 s.
     - every loop row
     - ``.options minbreak=1e-16`` in every transient of the loop and bridge decks, and stop times off the step grid.
     - The lock bench's 200 ns run at each corner of ``signoff run``, which ends without an abort. ``tests/test_ngspice.py`` holds each abort pattern of the runner.
   * - DR-20
     - The lock figure was printed only when the last 20 errors lay within 5 ps of their own mean, and was the rms about that mean, so a loop settled at 40 ps printed 1 ps.
     - untrue lock rows
     - ``phase_error_ps`` is the rms about zero of the last 20 REF_D-to-FB differences, printed whether or not the loop settled, with the mean and the settling time. The bench fails only on an abort or a missing measure.
     - ``test_lock_figures_constant_offset`` (40 ps gives 40) and ``test_lock_figures_never_settled`` (a large figure and no exception).
   * - DR-21
     - Loop decks started from zero, and IBN stays at a third of its current for about 150 ns, so a loop released at 11 ns has a third of its gain.
     - untrue lock and agreement figures
     - Loop decks start from the operating point, with ``.ic`` on VINT and VPROP. The runner accepts the operating point's stepping warnings only when the operating point was found.
     - The lock bench prints IBN and IBP at release against the bias block's own operating point and fails beyond 1 %.
   * - DR-22
     - Under 10 mV threshold mismatch the pump mirrors move 27 % a device, beyond the reach of BAL and TRIM.
     - dtc_gain_error, bandwidth, reference_spur
     - Mirrors redesigned and BAL and TRIM sized from a fixed-seed mismatch run.
     - Open: pump mismatch bench over 20 named seeds.
   * - DR-23
     - One PRESET net drives both pumps, so the gain count ties VINT to VMID and misses Ip.
     - bandwidth
     - Separate preset inputs, and a count of K itself.
     - Open: model gain count.
   * - DR-24
     - The integral pump's UP and DN paths switch in different orders and deliver unequal charge a pulse.
     - dtc_gain_error
     - Equal gate counts and switching order on both paths.
     - Open: PFD and both pumps at offsets of -/+ 20 ps, printing the VINT change a cycle and its zero crossing.
   * - DR-25
     - Block benches feed blocks what they never see (DC pump commands, a full-swing output gate clock, an ideal DTC bias, 2 ns FB pulses, ARM low, a slow SIGN sweep).
     - untrue block figures
     - Each block driven by its real neighbour or a real-edge source of the same swing and width, and loaded by its next stage.
     - Open: the block benches, rerun. The lock deck drives the blocks from the logic through ``driver``.
   * - DR-26
     - The DTC bench takes each code's delay from the next REF_D edge it finds, so a dropped edge adds 4 ns and can meet dtc_range.
     - untrue dtc_range
     - Each delay measured inside its own reference cycle, and a missing edge fails.
     - Open: pytest with a record missing one REF_D edge.
   * - DR-27
     - Planted bugs that the tests missed, measurement code inside bench scripts, absolute tolerances that hide picoseconds, garbled input that returned values, and a bridge test that a missing model file satisfied.
     - untrue figures
     - Measurement code in the measurement package with tests, relative tolerances, garbled input raises, each abort pattern tested.
     - ``tests/test_ngspice.py`` holds each abort pattern, ``test_cosim_deck`` passes and ``test_cosim_deck_needs_models`` fails the deck on a missing model file. Open: the rest.
   * - DR-28
     - The pending list kept reasons that later runs had overturned.
     - untrue pending list
     - Pending rows rewritten from the last runs at each landing.
     - ``signoff/pending`` rewritten from the runs named in the README.
   * - DR-29
     - With only the integral pump held the loop stays closed through the proportional path, so the gain count reads zero.
     - bandwidth
     - PFD cut off both pumps during the count, and the proportional pump's own switches driven for half of each cycle.
     - Open: model gain count and logic bench case.
   * - DR-30
     - One count and an open-loop TRIM move land K only within 4.5 % before leg mismatch.
     - bandwidth at slow
     - Count again at the chosen code and correct by one code, TRIM legs from unit instances.
     - Open: model gain count at slow with the worst seed.
   * - DR-31
     - The agreement figure as the largest raw difference of two step responses measures start conditions.
     - untrue model_agreement
     - K, integral strength, static offset and release frequency error fitted to each response.
     - Open: pytest recovering known values from synthetic responses.
   * - DR-32
     - The whole loop with d_cosim costs 10 to 15 CPU s a simulated ns, so a 200 ns run passes 30 minutes.
     - CPU time
     - A short hold and about 110 ns after release, and the two-run form where a corner's run would still pass 30 minutes.
     - CPU s a simulated ns at each corner with d_cosim in the README. Open: the two-run form.
   * - DR-33
     - At slow with TRIM at its middle code the loop is still 5 ps off after 200 ns.
     - false failure of lock_corners at slow
     - TRIM preset from the pump bench's Ip·Rp and the ring's proportional gain, and the release VINT from the held run's frequency.
     - Open: lock bench printing the preset K and the release frequency error.
