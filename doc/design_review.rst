Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand. A second reading of the plan added five more
cases (S1 to S5), a reading of the first whole loop and its sign-off run
added L1 to L9, a reading of the calibration work added M1 to M11 and six
smaller cases, a reading of the cost work added C1 to C4 and three smaller
cases, a reading of the TDC redesign added D1 to D5 and three smaller cases,
and a reading of the sign-off budget work added E1 to E5 and three smaller
cases (E1, E4, E5 and their smaller cases come with the margins work). A
reading of the documents against the circuits added F1. Every case below
failed the design as it then stood. The table gives the fix and the test or
run that covers it, or the part that will carry that test where the part is
not built yet. Figures name their run, and doc/runs.rst holds the later ones.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Taps and input latches drove 1 to 8 latch inputs, so stage delays
       followed the load and the TDC had 1 to 2.7 LSB of INL with no mismatch.
     - Serious
     - Every tap and both input latches drive 10 latch inputs, with dummy
       inputs making up the difference, and each line ends in a dummy stage.
     - tdc bench, ``tdc_inl_nominal`` row (``inl_nominal_lsb`` at most
       0.3 LSB at every corner). The clean-clone run at 725c150 gave 0.048,
       0.047 and 0.227 LSB at tt, ss and ff, all met. Later runs are in
       doc/runs.rst.
   * - R2
     - Single-device starved buffers vary by 3 to 7 % each, and summed over a
       line the worst INL over 10 seeds reached 1.7 to 3.4 LSB.
     - Serious
     - K = 8, delay-setting devices built from parallel instances, INL
       budgeted as the worst over 84 codes and 10 seeds.
     - tdc_buffer (``tdc_buffer_sigma``, 100 seeds) and tdc_mismatch
       (``tdc_inl``, 10 seeds) at every corner. Both miss on today's starved
       buffers and are listed: 8.5 to 18.1 % a buffer at 493b749, and an INL
       of many LSB (doc/notes/tdc-line-bias-mismatch.md, doc/runs.rst).
   * - R3
     - The DLL settles falling edges and the TDC converts rising ones, so a
       buffer with unequal rise and fall delays leaves 2.8 to 4.5 ps of ratio
       error on rising edges.
     - Serious
     - Both inverters of a line buffer have the same P/N ratio, fanout and
       share of starving, so their asymmetries cancel.
     - tdc bench, ``tdc_ratio_error`` row (``ratio_error_ps`` at most
       0.6 ps at every corner). The clean-clone run at 725c150 gave 0.232,
       0.315 and 0.888 ps at tt, ss and ff, so ff is missed and listed.
       Later runs are in doc/runs.rst.
   * - R4
     - Started with line Y at its slow end, the DLL could pair edges of
       different cycles and hold a lock one reference period late.
     - Serious
     - The control resets to its fast end, and line Y's slowest setting keeps
       9·τ2 below 8·τ1 + T_ref/2.
     - tdc bench, ``tdc_dll_rails`` row (``dll_rail_gap_lsb`` at most
       0.2 LSB). The DLL is closed on transistors from each rail for 8 cycles
       on a cut-down deck (both line drivers, line X to tap 9, line Y, every
       tap's load, detector, pump, bias), and a forced secant search from
       each end state gives the zero-charge point. Both rails move the right
       way and reach the same point. An 80-cycle closed loop from each rail
       would cost 60 to 90 CPU minutes a rail, so it is not run (L6).
   * - R5
     - A 56-cycle count cannot tell two adjacent bands apart, and choosing the
       wrong one pins the fine code at an end with no flag.
     - Serious
     - The FLL hands over to the next band when the fine code sits near an
       end, at most twice, and cal_fail is raised on an end band.
     - logic bench: ``r5_band_step`` (10 target positions across one band
       step times 20 count phases at N = 14, 16 and 18, 600 starts, all
       locked), ``r5_beyond_top_band`` and ``r5_beyond_bottom_band`` (cal_fail
       raised). model bench: cold start at ss with N = 18 and at ff with
       N = 14 (``lock_cold``).
   * - R6
     - Edge search kept three DIVN steps in flight against a 228 ps window and
       reversed for ever.
     - Serious
     - One N±1 step, then a wait for the conversion that shows it.
     - logic bench: ``r6_edge_search_n14``, ``_n16`` and ``_n18`` (16 return
       phases over 2.5 ns from both saturated sides, no reversal, relock
       within 2 µs); model bench ``relock``.
   * - R7
     - The DCO gain trim ran before the TDC gain calibration, so the
       bandwidth was set with the untrimmed step.
     - Serious
     - The TDC gain calibration runs first, the gain trim after it and after
       every TRIM change. The loop was retuned to 19.6 MHz.
     - logic bench: ``r7_untrimmed_7`` passes (multiplier within 5 %);
       ``r7_untrimmed_13`` fails, because line X's trim at tt reaches 2.87 ps
       at best from a step 1.3 times too long, and stays in as a listed miss.
       model bench: cold starts from TRIM 0 and 31 at ss and ff lock on the
       same trim and multiplier.
   * - R8
     - An 84-bit ones count, the multiplier and the PI sum did not fit in half
       a reference cycle.
     - Serious
     - Two-stage pipeline on both edges of ref_clk with K·M precomputed, a loop
       delay of 1.5 cycles.
     - Built in tdc_capture and loop_filter, checked by the RTL unit benches
       (FINE moves exactly 1.5 cycles after the sampled edge). The model
       bench's bandwidth and peaking use that delay, with the DIV period split
       at REF falling. flow_setup is still to come with the flow script;
       listed.
   * - R9
     - A dropout during cold start led to relock with calibrations unfinished.
     - Serious
     - Done flags cleared only by reset; relock resumes at the first
       unfinished step.
     - logic bench: ``r9_dropout_band_search``, ``r9_dropout_fll`` and
       ``r9_s4_dropout_tdc_calibration`` (1 µs dropouts, each locks with the
       trims of an uninterrupted run).
   * - R10
     - Settling the DLL and searching the trim on the whole TDC took more CPU
       than CI has.
     - Serious
     - Thresholds from one conversion's tap arrival times, trim search on
       line X alone, DLL lock point by a secant search.
     - tdc bench run times, recorded in doc/runs.rst: 20 to 24 minutes a
       corner in the first CI run, 35.9 to 44.4 in the clean-clone run with
       up to nine single-thread runs on 8 cores.
   * - R11
     - A 1 ps time step could double the whole-loop run.
     - Minor
     - The first whole-loop run records its step and CPU time.
     - loop bench at tt (``loop_cpu_minutes``, ``loop_time_points``,
       ``loop_devices``): 1,753 devices. The first run took 52,468 time points
       (about 2 ps a step) and 37.5 CPU minutes for about 41 cycles while the
       bias started from zero; the run from the operating point took
       42,119 points and 48.9 CPU minutes for 32 cycles, with 3.8 Newton
       iterations a point. Both are recorded in doc/runs.rst.
   * - R12
     - The bands allowed ±25 % over corners where the kit alone moves a ring
       by ±40 %.
     - Serious
     - 2-bit range on the ring's header under the 5-bit bank, bands at about
       3.2 to 11 GHz at tt, divider specified to the highest frequency band
       search visits.
     - dco bench at every corner (``dco_low``, ``dco_high``, ``dco_overlap``).
   * - S1
     - After lock at −40 °C the part warms to 125 °C or the supply moves by
       5 %. The ring drifts by more than the fine span left, FINE reaches its
       end and lock is lost, because BAND moves only during band search.
     - Serious
     - In lock, when FINE nears an end, step to the next band and shift FINE
       by the measured equivalent in the same cycle. On lost lock with REF
       present, restart from the FLL.
     - logic bench: ``s1_drift_up`` and ``s1_drift_down`` (the model's
       frequency drifts by 3 % over 100 µs and the loop stays locked). The
       band step uses the bank step that the gain trim measures in fine
       LSB.
   * - S2
     - For N below 16 the fourth 2/3 cell is bypassed but still counts, so a
       single N±1 cycle across 15/16 can make the next output cycle 8 DCO
       cycles short.
     - Serious
     - While N is below 16 the fourth cell is held in the state that begins a
       full count.
     - divider bench, 15-16-15 and 16-15-16 sequences on transistors
       (``divider_count`` row). A copy of the divider without the hold also
       gave no error at tt, so the bench does not yet show that it would
       catch the fault; listed.
   * - S3
     - A write of a new N after lock never restarts band search, so FINE runs
       to its end and the loop never locks.
     - Serious
     - An accepted write that changes N clears the flags from band search on
       and restarts the sequence there.
     - logic bench: ``s3_new_n`` (N from 14 to 18 and back to 14).
   * - S4
     - A dropout during TDC gain calibration resumes the calibration with DIV
       outside the TDC window, so the measured jump is zero and cal_fail is
       raised on a good part.
     - Serious
     - After any dropout that follows the FLL, edge search and wide phase
       lock always run before the first unfinished calibration.
     - logic bench: ``r9_s4_dropout_tdc_calibration``.
   * - S5
     - At ff with N = 14 the untrimmed window is narrower than one DCO period,
       so one N±1 step of edge search can jump across it and repeat until
       cal_fail.
     - Serious
     - If one step flips the code between 0 and 84, slow TRIM, let the DLL
       settle and repeat.
     - logic bench: ``s5_ff_n14`` (the ff parameter set at N = 14 from
       several phases); model bench at ff with N = 14.
   * - L1
     - The whole-loop deck started from 0 V on every node but the ring and the
       DLL control. The bias and its decoupled mirrors took about 30 cycles to
       settle, the code did not follow the lag until then, and lock was missed.
     - Serious
     - The loop starts from the macro's operating point, solved alone with the
       logic's reset codes on fixed sources and the ring node and DLL control
       held by .ic and written by wrnodev. The loop's transient solves its own
       operating point with every node held at that state (M7). REF runs two cycles
       with the logic in reset before the filter acts. The sequencer drives
       dll_en, low in reset for a cold start and high with PRESET_LOCK, where
       the benches start from the DLL's lock point. The band search's DCO
       decks and the divider and clkmux benches start from their operating
       points, with the stopped ring and the mux's reference-side latches held
       by .ic.
     - loop bench, ``loop_code_lag`` row (``code_lag_error_lsb`` at most 2)
       at every corner, and ``kadra::check_first_update``, which fails the
       bench unless FINE first moves at the placed edge's update. Every
       whole-loop deck now needs an operating point, and the model bench's
       divider-delay deck starts from its own. In the clean-clone sign-off
       run at 9206e25 the row read 2.50, 1.49 and 2.36 at tt, ss and ff. With
       the start mended (M7) and the whole loop at every corner, the
       clean-clone run at 67bb450 gave 1.39, 1.30 and 1.65, and the tt preset
       holds the DLL search's own lock point.
   * - L2
     - The reset window and the backup set of the TDC rest on RC delays that
       move by 1.44 times, and the tdc bench converts once, so a window running
       into the next cycle would not show.
     - Serious
     - The tdc bench runs three conversions in a row, judges the last and
       prints the reset margin.
     - tdc bench, ``tdc_reset_margin`` row (``reset_margin_ns`` at least
       0.15 ns, the worst of three conversions in a row): 0.365, 0.174 and
       0.492 ns at tt, ss and ff in the clean-clone sign-off run. The crossings
       are still to come; listed.
   * - L3
     - Line buffers and arbiter inputs are single devices, so 10 mV of
       mismatch gives several percent a buffer and 1.7 to 3.4 LSB of INL.
     - Serious
     - A one-buffer bench over 100 seeds first, then delay-setting devices and
       arbiter inputs from parallel instances.
     - tdc_buffer and tdc_mismatch at every corner. With each line buffer
       device as six instances, ``tdc_buffer_sigma`` gave 0.67, 0.73 and
       1.06 % (tt, ss, ff) against 1.2 %, and ``tdc_inl`` 1.27 LSB at tt and
       1.46 at ss (single runs, doc/runs.rst). The arbiters are still single
       devices, and their offset row misses (D5).
   * - L4
     - The DCO's duty cycle is never measured, while the mux row needs 62 ps
       phases and the ring's pull-ups run through the header alone.
     - Serious
     - The dco bench prints dco_out's shortest high and low phase at 6.4 GHz
       in every range that reaches it, on the divider, mux and output-buffer
       loads, and the clkmux and divider benches take a stand-in at the duty
       furthest from 50 %.
     - dco bench in the clean-clone sign-off run at 9206e25: 76.4/75.3 ps
       (51.8 %), 79.7/71.7 ps (54.1 %) and 72.5/83.7 ps (46.4 %) at tt, ss
       and ff; clkmux 75.9, 74.0 and 72.7 ps. mux bench on the whole
       transistor loop, a switch to REF and back with both switches ending on
       the selected clock: 74.6, 74.5 and 71.4 ps.
   * - L5
     - The whole loop costs about 70 CPU seconds a reference cycle, and CI run
       times moved by 1.5 to 1.8 times with load, past the tdc bench's
       time-out.
     - Serious
     - The loop starts from its operating point with two settling cycles and
       runs 30 cycles, at every corner, since the settling run with an
       event-driven DCO and divider took as many points as the whole loop and
       cost more with its ten whole-loop cycles. The tdc bench's closed DLL
       runs end two cycles after they settle, and its decks run in two
       chains on its two workers. The whole-loop transients take 3 ps and the
       block decks 2 ps, with a damped trapezoid (xmu = 0.45); 3 ps stopped
       the band search's DCO deck at ff. The dco bench measures its table on
       the model bench's decks, with two measured periods a setting.
     - Run records in doc/runs.rst with every bench's wall time in the
       clean-clone sign-off run. The whole-loop benches take their presets
       from a table keyed by the netlists and both steps (benches/presets.txt),
       the model bench runs its decks two at a time and the logic bench its
       case groups four at a time. The tdc bench runs one worker, so the
       first eight runs of the sign-off run carry 10 threads. The clean-clone
       .ci/run at 15da1b7 took 67 minutes, 54 for the benches and 12 for the
       two planted faults after them, within the plan's 75; the plan's hour
       is listed under M9.
   * - L6
     - The DLL's closed-loop settling has never run on transistors, so a late
       lock, its settling time and its dead zone would not show.
     - Serious
     - The tdc bench closes the DLL from its reset state and prints its
       settling time and the distance of its lock point from the forced
       search's. The first closed runs kept 0.95 to 0.975 of the error a
       cycle, so dll_cp's loop capacitor went from 100 to 25 fF, with a
       stacked reset device and an off NMOS that balances the leakage into
       the control at 125 °C. The sequencer's settle step is 80 cycles.
     - tdc bench, ``tdc_dll_lock_distance`` row (``dll_lock_distance_lsb``
       at most 0.2 LSB) and ``tdc_dll_rails`` row, both from closed runs
       from each rail: settling 49.2, 66.7 and 34.2 ns from the fast rail,
       lock distance 0.037, 0.106 and 0.048 LSB, rail gap 0.000, 0.004 and
       0.000 LSB at tt, ss and ff from 40-cycle runs in the clean-clone
       sign-off run at 9206e25. Each run now ends ten cycles into its
       settled stretch (at most 40 cycles): 29 and 21 cycles at tt, 36 and
       21 at ss, with the same settling times and a rail gap of 0.000 and
       0.022 LSB. Logic bench, ``settle_covers_dll``.
   * - L7
     - The divider is tested only at its top frequency, while band search
       starts from the DCO's lowest.
     - Minor
     - The divider bench also counts at the DCO's lowest frequency.
     - ``divider_fmin`` row, divider bench with the transistor DCO at band 0
       and fine 511: no wrong period at N = 16, 18 and 14 at 2.885, 1.795 and
       4.928 GHz (tt, ss and ff, clean-clone sign-off run).
   * - L8
     - The leaf schematics are generated from Tcl descriptions, so they carry
       no signal flow and are not the source a designer edits.
     - Minor
     - The xschem files become the sources, drawn left to right with each
       device's reason beside it.
     - Still to come; listed.
   * - L9
     - At ss and −40 °C and at ff and 125 °C the tdc bench stops before any
       figure, so the trim and DLL ranges there are unknown.
     - Serious
     - The searches take "slower than the window" as a value, and the trim
       and DLL ranges are shown to cover the crossings.
     - Still to come with the crossing runs; listed.
   * - M1
     - Starved line buffers spread by about 11 % a stage under 10 mV of
       mismatch, which gives a median worst INL of 4.3 LSB over 10 seeds.
     - Serious
     - Line buffers at full overdrive with their delay set by load, and the
       trim and the DLL acting on that load.
     - tdc_buffer gave 13.1, 8.5 and 18.1 % at tt, ss and ff at 493b749 on
       the starved buffers, and 0.67, 0.73 and 1.06 % on the full-overdrive
       buffers; tdc_mismatch then ends no seed's trim at an end code and no
       seed's DLL at a rail at tt and ss (``tdc_mismatch_trim_end``,
       ``tdc_mismatch_dll_rail``; single runs, doc/runs.rst).
   * - M2
     - A falling-edge DLL leaves each die its own rising-edge ratio error,
       since rise and fall delays vary independently under mismatch.
     - Serious
     - A DLL that calibrates the rising edges, or each edge's spread brought to
       about 1.4 %.
     - tdc_mismatch at every corner (``tdc_inl``: 1.27 LSB at tt, 1.46 at
       ss) and the tdc bench's ``tdc_ratio_error`` from rising edges of a
       whole conversion's taps, which misses (1.36 ps at tt, 1.67 at ss,
       listed).
   * - M3
     - In lock the band steps at REF rising and its FINE preset lands at the
       next REF falling, which moved the code by 8 to 10 steps.
     - Serious
     - Band and FINE preset change on the same edge: the band leaves the
       logic at REF falling, where the filter registers the preset.
     - Drift cases of the logic bench (``s1_drift_up``, ``s1_drift_down``),
       which fail when a band step in lock takes the code more than 2 steps
       from 42 over the next 16 cycles. They pass; the first filter's timing
       gave 8 and 10 steps in the same cases.
   * - M4
     - Reference dropouts of 3, 4, 1,027 and 1,028 periods left a false,
       sticky frequency alarm.
     - Serious
     - The monitor is held while the reference is lost and starts a new
       horizon on its return.
     - Logic-bench cases ``dropout_3_no_alarm`` to ``dropout_2051_no_alarm``
       from lock (3, 4, 1,021, 1,027 and 2,051 periods), and the monitor's
       unit bench. They pass; the RTL before the fix raised the alarm in all
       five.
   * - M5
     - A second loss of reference soon after a return was flagged up to 16
       periods after its first missing edge.
     - Serious
     - The watchdog's quiet limit after a return is never wider than steady
       lock's.
     - Logic-bench case ``second_loss`` (a second loss after 1 to 20
       returned periods, every flag within four periods of its first missing
       edge) and the watchdog's unit bench. Every flag came at 3.04 to 3.05
       periods; the RTL before the fix missed 7 of the 20.
   * - M6
     - model_agreement compared the transistors with a model fitted to the
       same run's codes.
     - Serious
     - The compared model takes its parameters from block measurements made
       at the corner by a worker beside the whole-loop transient
       (benches/lib/blocks.tcl): the TDC's thresholds from tap times at the
       preset trim and DLL control and the arbiter offsets, the DCO's period
       48 fine codes either side of the preset and the divider's delay.
     - ``model_agreement`` at every corner against the model from the
       blocks, and a recorded run on a copy whose whole loop runs line X's
       trim at code 2 with its own DLL point, a TDC gain 0.65 times the
       model's: ``model_agreement`` failed with 22.26 % and
       ``loop_tdc_gain`` with 53.62 % (tests/faults/loop_tdc_gain.patch,
       doc/runs.rst).
   * - M7
     - The first conversions after the start read 2 to 4 codes off at a
       constant lag, and the loop's gain fit and ``code_lag_error`` took them
       in.
     - Serious
     - ``uic`` started the devices' charges from nothing, so the first step
       kicked the bias lines by up to 60 mV and the DLL control by 10 mV.
       The loop's transient now solves its own operating point with every
       node held at the written state (doc/notes/loop-start-charge-kick.md,
       which also explains the steady offset of about 1.3 codes).
     - ``loop_code_lag`` at every corner, from every cycle the filter acts
       on, and ``loop_tdc_gain``, the whole loop's step from its codes on
       their lags after the first three conversions against the worker's
       static step, at most 5 %. The bench prints each cycle's code against
       the worker's thresholds, and the first three conversions read no
       further from them than the rest (figures in doc/runs.rst). The steady
       offset of 0.8 to 0.9 steps comes from DIV_CLK's faster edge at the
       input latches (doc/notes/loop-start-charge-kick.md).
   * - M8
     - With the reference stopped the DLL control falls by about 90 mV in
       1 µs at tt, and neither model carries the drift.
     - Serious
     - About 2 nA of the 2.5 nA was ngspice's 1 GΩ shunt on vctrl and on the
       internal nodes of the four devices there, and the rest the NMOS
       leakage balance. The balance is now a 2-fin PMOS that tracks the up
       switch, and the reset stack's middle node is grounded while enabled
       (0.21, −0.34 and 0.02 nA at tt, ss and ff). The dropout deck runs with
       rshunt = 1e14. Both models shift the thresholds by j times the
       measured change of tau2 during a dropout (note "DLL control leakage in
       a reference dropout").
     - ``tdc_dll_dropout`` (code 42's move after 1 µs, at most 2 LSB): 1.39,
       0.86 and 0.19 LSB at tt, ss and ff; ``relock`` in the model bench with
       the drift, 0.476 µs at every corner (``signoff sim`` runs at
       a7f869b).
   * - M9
     - The stand-in runs at ss and ff cost as much as the whole loop, and CI
       took 45 to 111 minutes on machines of one kind.
     - Serious
     - The whole loop at every corner, DLL runs ended once settled, about one
       thread a core, every bench printing its own CPU minutes, and the
       circuit fault on a model row back in the configuration.
     - The whole loop runs at every corner at a 3 ps step from its operating
       point, the tdc bench's DLL runs end two cycles after they settle, and
       the event-driven settling run has left the project. The clean-clone
       .ci/run at 725c150 took 45.9 minutes with both planted faults caught,
       every bench within its CPU budget except the flow (doc/runs.rst).
       Which bench starts first is set by signoff from the locked rows' order,
       not by the configuration, and CI within the hour with every part in
       place is still to come; both listed.
   * - M10
     - The loss-of-reference capture is an asynchronous-load flop that the
       flow's synthesis leaves unmapped.
     - Serious
     - The loss sets a flop through its one asynchronous set. It is cleared
       on REF edges, and a flop reset by rst_n masks it until the first REF
       edge after reset.
     - The flow bench's synthesis maps every flop (``flow_violations``,
       ``flow_setup`` and ``flow_hold``), and the Icarus reset test finds no
       unknown output with REF absent through reset.
   * - M11
     - The filter's half-cycle PI stage arrives 1.8 ns late at the slow
       library.
     - Serious
     - The count and error, and the PI sum and clamp, each take a whole REF
       cycle, so FINE moves 2.5 cycles after its edge. The loop is retuned to
       G = 0.145 with a 1.7 MHz zero and a widest gear of 1.5 times
       (doc/notes/filter-pipeline.md).
     - ``flow_setup`` at the slow and fast libraries, the model's
       ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` from the RTL's
       own trimmed multiplier, and ``lock_typical`` and ``lock_corners`` on
       the whole transistor loop (doc/runs.rst).
   * - M, smaller 1
     - The refloss bench's preset logic started the watchdog with a quiet
       limit of 2 and the sequencer in lock detect, a state the product
       never holds after a long lock.
     - Minor
     - The preset lock sets only what a long lock at the preset codes
       leaves: the locked state, every step done, the watchdog's steady
       limit, the monitor running and the multiplier that the gain trim
       would set at the preset codes.
     - Logic-bench case ``preset_watchdog`` (a preset build and a long-locked
       build flag a loss at the same sample and take the same state), and
       the whole-loop benches, which print ``preset_multiplier``.
   * - M, smaller 2
     - The preset table's key does not hash the bench code that runs the
       searches.
     - Minor
     - The key also hashes the Tcl libraries whose procs run the searches,
       without their comment lines.
     - Unit tests ``key-code``, ``key-code-missing`` and ``key-code-list``
       (tests/presets.test).
   * - M, smaller 3
     - The logic bench's parameter sets are copies of one-off model runs,
       compared with nothing.
     - Minor
     - The model bench prints its largest difference from the committed set
       of its corner: band frequencies, trim steps, divider delay and DLL
       settling as shares of their values, and the TDC offset as a share of
       the step.
     - Project row ``model_logic_params`` (at most 2 %) at every corner, and
       the unit tests ``model-params-difference-*`` (tests/model.test).
   * - M, smaller 4
     - The DCO's phase noise estimate (about −163 dB of figure of merit) has
       no independent check.
     - Minor
     - A transient of the DCO with seeded noise currents sized from .noise.
     - ``make noise-check`` at tt (scripts/dco_noise_check.tcl, recorded in
       doc/runs.rst): −103.47 dBc/Hz at 10 MHz against the budget's
       −103.01, and 131 fs of period jitter against 138 fs implied. The
       DCO's power in the lock band is 0.236 mW, a figure of merit of about
       −165 dB. The jitter at the buffered output is listed as an open item.
   * - M, smaller 5
     - The model's bandwidth and peaking took the multiplier from a Tcl copy
       of the RTL's trim arithmetic.
     - Minor
     - The model bench reads the multiplier that the RTL's gain trim set in
       its cold starts, and computes bandwidth and peaking at each start's
       settled codes.
     - ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` (model bench,
       which also prints the ideal multiplier as information).
   * - M, smaller 6
     - With K_P and K_I written 0 the sequencer alternated between edge
       search and wide phase lock without cal_fail, and a new N written in
       the failed state was ignored.
     - Minor
     - Each step's budget counts from its first entry in a sequence, and an
       accepted new N restarts from band search out of the failed state.
     - Logic-bench cases ``cal_fail_zero_gains``,
       ``failed_new_n_after_zero_gains`` and ``failed_new_n_after_end_band``.
   * - C1
     - With the mismatch benches, the flow and the faults in place, the
       benches would take 580 to 770 core-minutes, 72 to 96 minutes on
       8 idle cores, and the trim DAC fault reran the whole model bench at
       every corner.
     - Serious
     - The TDC's thresholds are composed from tap times and every arbiter's
       offset, the offsets from one deck of the 84 arbiters bisected
       together on copies of their own taps' edges (benches/lib/lines.tcl).
       Line decks cut from the assembled TDC gave taps up to 0.7 ps early at
       ff, because the other line and the arbiters' real states were
       missing, so the taps come from the first 0.65 ns of one whole-TDC
       conversion, which costs what the two line decks cost together. The
       trim search runs on line X's own deck and the DLL search on the
       DLL's own deck. tdc_mismatch composes each seed's thresholds so and
       checks them against three whole-TDC conversions on one seed. The tdc
       bench composes inl_nominal, step, range and ratio error the same way
       and keeps whole conversions for the lock search and the reset margin,
       and the model bench takes its TDC from line decks at the lock trim and
       the DLL deck's lock point. The trim DAC fault reruns a short
       calibration bench.
     - Each bench's CPU and wall minutes in doc/runs.rst against the CPU
       budget of the architecture, the composition check
       (``tdc_composition``, at most 0.2 LSB), and the clean-clone CI time.
       At 9e8e28a CI took 52.1 minutes with tdc_mismatch, tdc_buffer and
       the calibration bench in place and both faults caught, the
       composition check gave 0.163, 0.119 and 0.173 LSB, and tdc_mismatch
       took 30 to 35 CPU minutes a corner against 20 (listed). The layout
       fault and a circuit fault on a short transistor bench are still to
       come.
   * - C1, fault part
     - The trim DAC fault reran the model bench at every corner, about 30
       core-minutes, because its row was lock_cold.
     - Serious
     - The fault is aimed at ``calibration_fail`` of the calibration bench,
       which measures line X's step at the trim codes the model uses and runs
       the RTL's TDC gain calibration from reset in the phase-domain model,
       about 1.5 CPU minutes a corner. The patch is unchanged.
     - On a patched copy the calibration ended on code 31 with cal_fail at
       tt and ff (``calibration_fail`` missed, and ``calibration_step`` at ff
       with 4.21 %), while the clean design met both rows at every corner.
       At ss the faulty DAC reaches 2.75 ps near code 25 without cal_fail,
       so the fault is caught at tt and ff only (doc/runs.rst).
   * - C2
     - The whole-loop run of 30 cycles ends inside the integrator's tail (the
       zero's time constant is about 34 cycles), yet lock and the model
       comparison were taken against the mean of its last eight cycles,
       about a step off the final phase.
     - Serious
     - Lock, the initial error and the model comparison refer to code 42's
       lag from the worker's block measurement, and the worker converts with
       DIV from the retiming flop as the loop does
       (doc/notes/loop-moving-reference.md). The bench prints the last
       cycle's residual.
     - ``lock_typical``, ``lock_corners`` and ``model_agreement`` against
       that reference. Lock took 22.5 and 20 ns at tt and ss, the residual
       was −2.14 and −2.69 ps, and model_error_pct 11.72 and 7.39
       (doc/runs.rst).
   * - C3
     - The divider bench never counted N = 17, and its top-frequency search
       at N = 14 never made the first cell divide by three.
     - Serious
     - The sequence adds a 16-17-16 slip and single periods of N = 13 and
       19, and the top-frequency search also runs at N = 17, where every
       cell counts and the first divides by three. div_fmax_ghz is the lower
       of the two searches.
     - ``divider_count`` and ``divider_fmax``. At aaadb9e every period
       matched at tt and ss, and both searches ended at 22.62 and 16.73 GHz
       (doc/runs.rst).
   * - C4
     - The plan's retune for a deeper filter put the zero at 0.9 MHz, which
       would double the integrator's tail after a band step or a drift.
     - Serious
     - The zero stays near 1.7 MHz for every delay, and the pipeline is no
       deeper than the slow library needs (M11).
     - The model's ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` with
       the RTL's own delay, and ``lock_corners`` on the whole transistor
       loop.
   * - C, smaller 1
     - .ci/run installed matplotlib with pip, which a system Python marked as
       externally managed refuses.
     - Minor
     - Where pip is refused, .ci/run installs the distribution's
       python3-matplotlib and python3-numpy and puts the distribution's
       python3 first on the path for the run.
     - .ci/run in a clean clone with an empty HOME. The fallback was run on
       its own with a python3 whose pip refuses, and the plots then came
       from the distribution's package.
   * - C, smaller 2
     - This table quoted figures older than the run records without naming
       their run (R1 and R3).
     - Minor
     - Every figure here names its run, and later runs are in doc/runs.rst.
     - Reading this table against doc/runs.rst.
   * - C, smaller 3
     - The trim DAC fault is caught at tt and ff only, because at ss the
       faulty DAC's search ends near code 25 without cal_fail.
     - Minor
     - None needed; a fault must be caught, and it is, at two corners.
     - The fault's entry in the configuration, whose catch the sign-off run
       reports.
   * - D1
     - A MOS capacitor with one plate on the DLL's control moves falling
       edges more than rising ones, so a falling-edge DLL leaves the rising
       ratio off by 4 to 7 ps where it must add much delay.
     - Serious
     - Line Y's inverters are 9/8 as strong as line X's (28 against 25 fins)
       on the same loads, so the DLL trims only a residual of a few percent.
       Its element sits on both nodes of every line Y buffer (m falls while
       y rises), so a control step moves both edges alike
       (doc/notes/tdc-full-overdrive.md).
     - tdc bench, ``tdc_edge_share`` (the rising edges' change of 9 tau2 for
       a 50 mV control step against the falling edges', at most 10 %): 3.87 %
       at tt and 3.86 % at ss; ``tdc_ratio_error`` (missed, listed); tdc_lines,
       ``tdc_lines_reach_rise`` and ``tdc_lines_reach_fall``, met at tt and ff
       and missed at ss (0.80 and 0.95 %, listed). Single runs in
       doc/runs.rst.
   * - D2
     - Line Y's own edges kick the DLL's control through the element, tens
       of millivolts a tap on a 25 fF capacitor, one way in the conversion
       and the other in the comparison.
     - Serious
     - A source follower drives the element's control with a 500 fF bypass,
       and the kicks of each buffer's m and y cancel over a conversion. The
       pump charges only the 20 fF loop capacitor, four sources of 72 fins,
       so the DLL settles in 8 to 12 cycles at tt.
     - tdc bench, ``tdc_control_kick`` (the element control's swing from REF
       to the capture edge, at most 2 mV): 1.72 mV at tt and 1.55 mV at ss.
   * - D3
     - A 5-bit bank of ideal capacitors with 3 % steps cannot span the
       corners, and the plan's trim had no stated reach.
     - Serious
     - The bank is MOS gates (NMOS on m, PMOS on y, weights 10, 22, 44, 88
       and 176 fins), whose capacitance spreads with the transistors. Its
       reach is stated and tested: codes 1 to 30 at every corner, and at tt
       for a line 0.8 times fast or 1.3 times slow.
     - tdc bench, ``tdc_trim_code`` (1 to 30 at every corner: 16 at tt, 30
       at ss), ``tdc_trim_reach_fast`` and ``tdc_trim_reach_slow`` (at tt:
       2.95 and 4.88 % to spare), and the logic bench's r7_untrimmed cases,
       of which r7_untrimmed_13 passes and r7_untrimmed_7 (a step 0.7 times
       2.75 ps, beyond the 0.8 times that the trim must reach) ends at code
       0 with cal_fail (listed).
   * - D4
     - The INL budget quoted the figure for a rising-edge DLL. With rise and
       fall independent and the DLL on falling edges, 1.5 % a buffer edge
       gives 1.53 LSB in all.
     - Serious
     - 1.2 % a buffer edge and 0.35 ps arbiter offsets. Each inverter device
       of a line buffer is six parallel instances.
     - tdc_buffer, ``tdc_buffer_sigma`` at 1.2 % (0.67, 0.73 and 1.06 %),
       and tdc_mismatch, ``tdc_inl``, at every corner.
   * - D5
     - The device count left out the arbiters and the trim banks, so the
       loop benches would grow past their budget.
     - Serious
     - The arbiters' offset is measured on the arbiter deck before any device
       is added, and the run records give the new device counts (TDC 2,200,
       macro 2,561) and every bench's CPU minutes.
     - tdc_mismatch's ``tdc_arbiter_offset``: 0.45 ps at tt and 0.63 ps at
       ss against 0.35, so the arbiters need more instances; one-off decks
       put most of the offset on the input NMOS pair
       (doc/notes/tdc-arbiter-offset.md), and the change waits on stronger
       line buffers (listed). The bench costs in doc/runs.rst against the CPU
       budget.
   * - D, smaller 1
     - The RTL's trim search assumes a higher code is faster.
     - Minor
     - A high bit turns its bank devices' channel off, so a higher code is
       faster, as the cells' notes say.
     - tdc bench's trim search (codes 0 and 31 at every corner) and the
       calibration bench.
   * - D, smaller 2
     - The plan named a line X trim DAC and asked the DLL to calibrate
       rising edges.
     - Minor
     - The trim is one bank on both lines and the DLL compares falling edges;
       the trim DAC and the line biases are gone from the netlists.
     - The netlists (tdc_trimdrv, tdc_buf_x, tdc_buf_y) and the tdc bench.
   * - D, smaller 3
     - CLEAR after a loss of lock while still unlocked clears the lost-lock
       flag.
     - Minor
     - Not built yet; it comes with the margins work and stands in
       signoff/pending.
     - To come: a logic-bench case.
   * - E2
     - The composition check built its reference from the same composed
       offsets, so it could not see an arbiter offset error.
     - Serious
     - Conversions are placed by the lag at the latches' own input nodes,
       within 0.3 step of chosen composed thresholds, and each is read
       against the composed code.
     - tdc_mismatch, ``tdc_decision_misses`` on one seed a corner: six
       conversions at 0.15 to 0.25 step from their arbiters' own thresholds,
       no miss at tt or ss.
   * - E3
     - The mismatch row takes each seed's INL against its own line, so a
       seed whose calibration failed or whose range fell short still passes.
     - Serious
     - Project rows for the seeds at an end trim code, the seeds at a DLL
       rail, and the worst step and range over the seeds.
     - tdc_mismatch at every corner, ``tdc_mismatch_trim_end``,
       ``tdc_mismatch_dll_rail``, ``tdc_mismatch_step`` and
       ``tdc_mismatch_range``: no seed at an end code or a rail, worst step
       2.75 and 2.76 ps, least range 225.3 and 226.2 ps at tt and ss.
   * - F1
     - At ss a REF duty cycle a few percent over 50 % holds the TDC's
       reset past REF rising, so conversions read end codes.
     - Serious
     - The ports table asks for a 50 % duty cycle.
     - Not covered yet, listed.
