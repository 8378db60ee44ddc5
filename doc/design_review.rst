Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand. A second reading of the plan added five more
cases (S1 to S5), and a reading of the first whole loop and its sign-off run
added L1 to L9. Every case below failed the design as it then stood. The table
gives the fix and the test or run that covers it, or the part that will carry
that test where the part is not built yet.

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
       0.3 LSB at every corner). Met at tt and ss, missed at ff (0.307 LSB)
       and listed.
   * - R2
     - Single-device starved buffers vary by 3 to 7 % each, and summed over a
       line the worst INL over 10 seeds reached 1.7 to 3.4 LSB.
     - Serious
     - K = 8, delay-setting devices built from parallel instances, INL
       budgeted as the worst over 84 codes and 10 seeds.
     - Still to come with the tdc_mismatch bench (``tdc_inl``) and a
       one-buffer bench over 100 seeds; listed in signoff/pending.
   * - R3
     - The DLL settles falling edges and the TDC converts rising ones, so a
       buffer with unequal rise and fall delays leaves 2.8 to 4.5 ps of ratio
       error on rising edges.
     - Serious
     - Both inverters of a line buffer have the same P/N ratio, fanout and
       share of starving, so their asymmetries cancel.
     - tdc bench, ``tdc_ratio_error`` row (``ratio_error_ps`` at most
       0.6 ps at every corner). Met at tt (0.04 ps), missed at ss (0.66 ps)
       and ff (1.02 ps) and listed.
   * - R4
     - Started with line Y at its slow end, the DLL could pair edges of
       different cycles and hold a lock one reference period late.
     - Serious
     - The control resets to its fast end, and line Y's slowest setting keeps
       9·τ2 below 8·τ1 + T_ref/2.
     - tdc bench, ``tdc_dll_rails`` row (``dll_rail_gap_lsb`` at most
       0.2 LSB). The lock point is searched from each rail with the control
       forced, one cycle an evaluation, rather than by an 80-cycle transient,
       which would take over 40 minutes a corner.
   * - R5
     - A 56-cycle count cannot tell two adjacent bands apart, and choosing the
       wrong one pins the fine code at an end with no flag.
     - Serious
     - The FLL hands over to the next band when the fine code sits near an
       end, at most twice, and cal_fail is raised on an end band.
     - Still to come with the sequencer and the logic bench; listed.
   * - R6
     - Edge search kept three DIVN steps in flight against a 228 ps window and
       reversed for ever.
     - Serious
     - One N±1 step, then a wait for the conversion that shows it.
     - Still to come with the sequencer and the logic bench; listed.
   * - R7
     - The DCO gain trim ran before the TDC gain calibration, so the
       bandwidth was set with the untrimmed step.
     - Serious
     - The TDC gain calibration runs first, the gain trim after it and after
       every TRIM change. The loop was retuned to 19.6 MHz.
     - Still to come with the sequencer and the model; listed.
   * - R8
     - An 84-bit ones count, the multiplier and the PI sum did not fit in half
       a reference cycle.
     - Serious
     - Two-stage pipeline on both edges of ref_clk with K·M precomputed, a loop
       delay of 1.5 cycles.
     - Built in tdc_capture and loop_filter, checked by the RTL unit benches
       (FINE moves exactly 1.5 cycles after the sampled edge). flow_setup is
       still to come with the flow script; listed.
   * - R9
     - A dropout during cold start led to relock with calibrations unfinished.
     - Serious
     - Done flags cleared only by reset; relock resumes at the first
       unfinished step.
     - Still to come with the sequencer and the logic bench; listed.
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
     - Still to come with the sequencer and the model (a temperature and
       supply ramp after lock); listed.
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
     - Still to come with the sequencer and the logic bench (a 14 to 18 to 14
       case); listed.
   * - S4
     - A dropout during TDC gain calibration resumes the calibration with DIV
       outside the TDC window, so the measured jump is zero and cal_fail is
       raised on a good part.
     - Serious
     - After any dropout that follows the FLL, edge search and wide phase
       lock always run before the first unfinished calibration.
     - Still to come with the sequencer and the logic bench; listed.
   * - S5
     - At ff with N = 14 the untrimmed window is narrower than one DCO period,
       so one N±1 step of edge search can jump across it and repeat until
       cal_fail.
     - Serious
     - If one step flips the code between 0 and 84, slow TRIM, let the DLL
       settle and repeat.
     - Still to come with the sequencer and the model (ff cold starts at
       N = 14 over several initial phases); listed.
   * - L1
     - The whole-loop deck started from 0 V on every node but the ring and the
       DLL control. The bias and its decoupled mirrors took about 30 cycles to
       settle, the code did not follow the lag until then, and lock was missed.
     - Serious
     - The loop starts from the macro's operating point, solved alone with the
       logic's reset codes on fixed sources and the ring node and DLL control
       held by .ic, written by wrnodev and loaded with uic. REF runs two cycles
       with the logic in reset before the filter acts. dll_en low in reset
       comes with the sequencer.
     - loop bench at tt, ``loop_code_lag`` row (``code_lag_error_lsb`` at most
       2): 1.95 at tt in the clean-clone ``signoff run``, where the loop locked
       in 17.5 ns.
       dll_en from the sequencer, and the operating-point start of the DCO
       runs in band search and of the clkmux and divider benches, are still to
       come; listed.
   * - L2
     - The reset window and the backup set of the TDC rest on RC delays that
       move by 1.44 times, and the tdc bench converts once, so a window running
       into the next cycle would not show.
     - Serious
     - The tdc bench runs three conversions in a row, judges the last and
       prints the reset margin.
     - Still to come with the tdc bench's next revision; listed.
   * - L3
     - Line buffers and arbiter inputs are single devices, so 10 mV of
       mismatch gives several percent a buffer and 1.7 to 3.4 LSB of INL.
     - Serious
     - A one-buffer bench over 100 seeds first, then delay-setting devices and
       arbiter inputs from parallel instances.
     - Still to come with the tdc_buffer and tdc_mismatch benches; listed.
   * - L4
     - The DCO's duty cycle is never measured, while the mux row needs 62 ps
       phases and the ring's pull-ups run through the header alone.
     - Serious
     - The dco bench prints dco_out's high and low phase in the 6.4 GHz band
       on its real loads, and the clkmux and divider benches take that duty.
     - Still to come with the dco bench's next revision; listed.
   * - L5
     - The whole loop costs about 70 CPU seconds a reference cycle, and CI run
       times moved by 1.5 to 1.8 times with load, past the tdc bench's
       time-out.
     - Serious
     - The loop starts from its operating point with two settling cycles and
       runs 30 cycles; every bench's time-out is at least twice its wall time
       in a full CI run. The settling runs at ss and ff with a behavioural
       oscillator and divider come with the loop at the corners.
     - Run records in doc/runs.rst: the loop bench took 62.2 minutes of wall
       time and the whole .ci/run 62.5 minutes in the clean-clone run, and
       every time-out is at least twice its bench's wall time there. The runs
       at ss and ff and the 2 ps step there are still to come; listed.
   * - L6
     - The DLL's closed-loop settling has never run on transistors, so a late
       lock, its settling time and its dead zone would not show.
     - Serious
     - The tdc bench closes the DLL from its reset state and prints its
       settling time and the distance of its lock point from the forced
       search's.
     - Still to come with the tdc bench's next revision; listed.
   * - L7
     - The divider is tested only at its top frequency, while band search
       starts from the DCO's lowest.
     - Minor
     - The divider bench also counts at the DCO's lowest frequency.
     - Still to come as the ``divider_fmin`` row; listed.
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
