Run records
===========

Every figure here comes from schematic transistors (leaf netlists with one
0.15 fF wire load on every local net) or from the behavioural blocks in
model/, as stated. Nothing is extracted from a layout yet.

Closing the loop block by block
-------------------------------

The loop was first closed with every analog block behavioural and the filter
co-simulated, then the blocks were moved to transistors one step at a time.
Each row is ``model/loop.tcl`` with the named blocks on transistors, run through
``signoff sim`` at tt. The phase error starts about 30 ps behind the lock point
(the figure is measured against the settled value), and lock is the first
cycle from which the error stays within 2 TDC steps (5.5 ps) for the rest of a
40-cycle run.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Initial error (ps)
     - Settled code
     - Lock (ns)
     - CPU (min)
   * - none (behavioural loop)
     - 35.4
     - 41.0
     - 22.5
     - 1.0
   * - dco
     - 31.1
     - 42.1
     - 17.5
     - 5.3
   * - dco, divider
     - 35.1
     - 40.9
     - 15.0
     - 14.2
   * - dco, divider, clkmux, outbuf
     - 34.4
     - 41.0
     - 15.0
     - 18.2

The behavioural runs with the ideal TDC take a 0.5 ps maximum step, because
that TDC times edges through XSPICE bridges, which err by up to one step.

Benches in the clean-clone sign-off run
---------------------------------------

Wall time of each bench in ``signoff run signoff/kadra.toml`` from a clean
clone through .ci/run, with ../shared beside it and an empty HOME, one ngspice
thread a run and at most eight benches at once. The latest run is at commit
15da1b7, on a machine idle before it started. The whole .ci/run took 67.2
minutes and ended in SIGNOFF OPEN: the unit tests 1, the benches 54 (the loop
bench at ff ended last) and the two planted faults 12 after them, both caught.
The previous run is at commit 5726fe1 (89 minutes in all, 72 for the benches
and 17 for the faults, failed because the trim DAC fault's entry had no build
step, doc/notes/fault-netlist-rebuild.md).

Between the two, the tdc bench skips gmin stepping on its whole-TDC decks,
interpolates the line X trim search and runs one worker in place of two, the
model bench starts its noise worker, fit and cold starts as soon as their
inputs exist, the divider bench runs shorter decks and a five-try search, and
the clkmux bench takes a 2 ps step (doc/notes/tdc-bench-cost.md,
doc/notes/model-bench-cost.md, doc/notes/divider-bench-cost.md,
doc/notes/clkmux-bench-cost.md). With one tdc worker the first eight runs put
10 threads on the cores where they put 13 to 14 before, so the dco and model
runs ended sooner and the loop at ff started at minute 16 where it started at
19. The whole-loop transients took 24 to 28 % less CPU time a point at the
lower load, 74 to 78 ms a point against 101 to 103. Each bench's time-out in
signoff/kadra.toml is at least twice its wall time here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Previous run, tt / ss / ff (min)
     - Latest run, tt / ss / ff (min)
     - Started in the latest run (min)
     - Time-out (min)
   * - dco
     - 10.5 / 14.9 / 7.4
     - 8.3 / 11.9 / 6.3
     - 1 / 1 / 1
     - 25
   * - tdc
     - 27.4 / 28.0 / 27.6
     - 31.4 / 33.3 / 30.4
     - 1 / 1 / 1
     - 100
   * - model
     - 17.6 / 20.8 / 20.6
     - 14.4 / 17.2 / 15.4
     - 1 / 1 / 7
     - 46
   * - loop
     - 52.8 / 49.7 / 53.5
     - 39.7 / 36.1 / 39.6
     - 9 / 13 / 16
     - 120
   * - refloss
     - 17.2 / 14.4 / 16.0
     - 13.7 / 12.1 / 13.6
     - 18 / 23 / 32
     - 60
   * - mux
     - 16.7 / 16.1 / 20.1
     - 13.8 / 13.7 / 14.6
     - 32 / 32 / 34
     - 60
   * - divider
     - 18.6 / 22.2 / 20.3
     - 6.5 / 7.1 / 6.1
     - 37 / 44 / 45
     - 35
   * - clkmux
     - 6.3 / 8.5 / 7.5
     - 1.9 / 2.1 / 1.8
     - 46 / 46 / 48
     - 12
   * - logic (no corner)
     - 2.7
     - 2.2
     - 34
     - 30

Every whole-loop bench took its presets from the table (preset_cached = 1).
Their main transients took, in ngspice CPU minutes and points: loop 38.3,
34.6 and 37.9 (29,345, 27,972 and 30,568 at tt, ss and ff); refloss 12.4, 11.1
and 12.8 (9,730, 9,675 and 10,132); mux 12.9, 12.8 and 13.5 (10,868, 11,022
and 11,130). The tdc bench's ngspice CPU time was 30.9, 32.9 and 30.0 minutes,
against 50.3, 52.4 and 48.4 in the previous run. From minute 50 to 56 the loop
at ff ran alone, and the faults started only after it.

The planted faults ran on patched copies after every bench: the trim DAC
fault ran the model bench at tt, ss and ff on netlists rebuilt from the
patched sources and failed lock_cold, and the logic fault failed
freqmon_latency. Together they took 722 seconds.

The same .ci/run was repeated from a clean clone at 6c21aa9, which adds the
merged line X search procedure, the divider bench's cell list without the mux
and documents. It took 71.3 minutes (57.5 for the benches and 12.9 for the
faults), ended in SIGNOFF OPEN with both faults caught, and printed the same
figures for every row at every corner as the run at 15da1b7. The loop bench
took 43, 39 and 44 wall minutes at tt, ss and ff there (41.2, 38.5 and 43.0
ngspice CPU minutes on the same points), against 40, 36 and 40, and the loop
at ff, started at minute 13, again ended the benches.

Whole loop on transistors
-------------------------

Every block on transistors (1,753 devices in kadra_analog), the filter
co-simulated in Icarus, at tt with a 2 ps maximum step.

* First run (``signoff sim``, bench loop, tt, an earlier version of the bench):
  the DLL control was preset on a node that does not exist, so it started at
  0 V, and the bias started from zero. The loop locked in 55 ns, settled at
  code 41.9 with a lag of 152 ps, and drew 0.617 mW in lock. 52,468 time
  points in 37.5 CPU minutes, an average step of about 2 ps. Its initial error
  was -8 ps from the settled point, not the 30 ps the row asks for.
* ``signoff run signoff/kadra.toml``, bench loop, tt: the control preset on the
  right node and REF started eight cycles before the filter. The bias and its
  mirrors had not settled when the filter started, the code did not follow the
  phase until about cycle 25, and the loop then settled at 114 to 116 ps and
  code 42. The phase stayed within 2 steps for the last 14 of 48 cycles, so no
  lock time was printed. The main run took about 46 minutes of wall time.

Whole loop from the operating point
-----------------------------------

The loop bench now solves the macro alone for its operating point (logic reset
codes on fixed sources, ring node and DLL control held by .ic), loads every
node of it with uic, lets REF run two cycles with the logic in reset and then
runs 30 cycles with the filter acting.

* A short run of that deck (14 cycles, made while the start was being
  debugged, outside the benches) left the supply out of the loaded state. The
  supply's first step kicked the bias lines above vdd, and the TDC read 0 to
  25 at lags of 144 to 206 ps. doc/notes/loop-start-supply.md has the cause
  and the fix. 19,373 time points, 25.1 CPU minutes.
* ``signoff sim signoff/kadra.toml loop --corner tt``, with the supply in the
  loaded state: band 58, fine 336, DLL control 0.402 V. The code followed the
  lag from the second conversion on (code_lag_error_lsb 1.95). The loop
  locked in 17.5 ns (7 cycles) from 27.0 ps behind its settled lag of
  117.3 ps, settled at code 41.5 and drew 0.597 mW in lock. The main
  transient took 42,119 time points and 159,064 Newton iterations (3.8 a
  point) in 48.9 CPU minutes, about 70 ms a point for 1,753 devices. The
  whole bench took 66 minutes of wall time with the band search and the DLL's
  lock-point search run one after the other (17 minutes before the main
  transient), beside two other single-thread runs.

The band search and the DLL search were then run side by side as two workers,
which took 10.3 minutes of wall time for the same presets.

The run time of the whole loop is over the 30 minutes a corner after which the
specification lets two shorter runs stand in for it at ss and ff.

Single-bench runs while building the logic, the model and the corner runs
-------------------------------------------------------------------------

These are ``signoff sim signoff/kadra.toml BENCH --corner C`` runs (or runs
of the same code outside signoff where said), made while several benches
shared the 8 cores at a load of 9 to 12, so their wall times are long. The
clean-clone sign-off run below gives the figures that the README quotes.

* loop at ff, settling run and ten whole-loop cycles side by side: band 18,
  fine 376, DLL control 0.3906 V, divider delay 22.6 ps. The settling run
  locked in 22.5 ns from 29.4 ps and settled at code 41.75 and 121.8 ps, with
  a TDC step fitted to its codes of 3.103 ps (41,016 points, 44.3 CPU
  minutes). The ten cycles gave no count or sign error and a code_lag_error of
  3.67 LSB, because trim 16 gives a 3.10 ps step at ff (17,528 points, 30.8 CPU
  minutes). model_error_pct read 20.32 with the model placed against its
  nominal lag; the bench now starts the model from its own settled lag, which
  gives 10.92 % on the same waveforms. 60.5 wall and 77.1 CPU minutes.
* loop at ss: stopped after 35 minutes, inside its settling run.
* tdc at tt with the closed-loop runs ended once settled, beside the same
  bench with 40-cycle runs at a load of 6 to 9: the runs from the fast and
  slow rails ended after 29 and 21 cycles (16.6 CPU minutes for both, against
  about 27 for two 40-cycle runs), and the bench took 39.8 CPU and 30.0 wall
  minutes against 50.3 and 33.0. Every figure matched to its last digit but
  the last errors (−0.228 against −0.227 ps, a cycle 29 or 21 against cycle
  40), dll_ripple_mv (3.546 against 3.545) and the figures of the forced
  search on the closed-loop deck, which started 0.5 µV away and stops within
  its 0.1 mV tolerance: dll_lock_error_ps −0.1669 against −0.1703,
  dll_lock_distance_lsb 0.0381 against 0.0370 and dll_deck_offset_lsb
  0.1171 against 0.1160. At ss the runs ended after 36 and 21 cycles (10.0
  and 5.8 CPU minutes), with settling in 66.72 ns (cycle 27), a rail gap of
  0.022 LSB against 0.004 from 40 cycles, since the slow rail's error still
  fell by about 0.02 ps a cycle, and a lock distance of 0.095 LSB; 44.0 CPU
  and 36.0 wall minutes.
* The event-driven DCO and divider run on a 1 fs tick in Icarus; over 20
  edges their DIV edge reached the bridge output within 0.0003 fs of its
  computed time at tt.
* The settling run at tt with a 4 or 5 ps maximum step moved the first two
  conversions' codes by up to 7, and 10 ps stopped at the first REF edge, so
  every loop deck keeps 2 ps.
* refloss at tt: band 58, fine 359, DLL control 0.402 V. ref_lost rose 3.056
  periods after the first missing REF edge; FINE was restored to 359, the code
  of four updates before, and did not move while held; the DCO moved from
  6.394020 to 6.394869 GHz (+132.8 ppm). 57.0 wall and 42.7 CPU minutes, 27.2
  in the main transient (15,497 points).
* mux at tt: CLK_OUT's shortest phase over a switch to REF and back was
  74.79 ps, a DCO phase rather than one made by a switch, and both switches
  ended on the selected clock. 59.1 wall and 44.4 CPU minutes, 29.0 in the
  main transient (16,988 points).
* model at tt, ss and ff: 28.2, 29.8 and 32.2 CPU minutes (38.0, 39.9 and 44.1
  wall). At tt the time splits into the DCO table 6 minutes, line X 2, forced
  DLL conversions 12, noise 7 and the model runs 3.
* noise budget alone (model/noise.tcl through the corner headers, the plan's
  loop values): 1.249, 0.986 and 1.429 ps at tt, ss and ff, 5.6 to 5.7 CPU
  minutes a corner at a 0.5 ps step. A 1 ps step at tt gave the same impulse
  sensitivity within 1 % and 1.250 ps in 3.3 CPU minutes.
* tdc at ss and ff (one worker each): 37.3 and 38.2 CPU minutes, 49.5 and
  45.5 wall. The reset margin was 0.174 ns at ss and 0.492 ns at ff. A tt run
  of an earlier revision with two workers took 25.8 CPU and 24 wall minutes.
* DLL closed from reset for 40 cycles at tt and ss (outside the bench, trim
  16): the falling-edge error went from 78.2 to 24.3 ps at tt and from 32.4 to
  15.8 ps at ss, keeping 0.949 and 0.975 of itself a cycle over cycles 30 to 40.
* dco at tt, ss and ff: 14.8, 20.8 and 10.8 CPU minutes (19.5, 27.9 and 14.8
  wall); divider 17.6, 23.1 and 17.5 (20.0, 24.5 and 22.0 wall, ff outside
  signoff with the same header); clkmux about 6 minutes a corner.
* logic: 9.4 CPU minutes (9.7 wall), 600 of which are the R5 sweep of band
  search starts. The logic fault's patched copy took 9.3 CPU minutes and gave
  freqmon_latency_us = 5 (the −1 % error never flagged).

Whole loop from its own operating point at every corner
-------------------------------------------------------

Made while the loop's start was mended and the settling run was replaced by
the whole loop at ss and ff. Every run here is a ``signoff sim`` run (or the
same deck run by hand where said) with eight to ten threads on the 8 cores.

* Ten cycles of the loop deck at tt with the logic held in reset the whole
  time (a deck outside the benches, 13,031 points, 16.3 CPU minutes), started
  with ``uic`` from the macro's operating point as the benches then did. The
  first 10 fs step drew 0.54 A from the supply, the line headers' bias lines
  started 58 mV (line X) and 44 mV (line Y) above their written values, the
  DLL control rose from 0.402 to 0.412 V over the first cycle, and at a
  constant lag of 114 ps the codes read 45, 40, 40, 40, 41, 41, 41, 41, 42
  with line Y at 21.3 to 22.0 ps a stage. doc/notes/loop-start-charge-kick.md
  has the cause.
* The same deck without ``uic``, 6.5 ns by hand: the transient's operating
  point converged at once with every node held, the first step drew 1.1 mA,
  every bias line and the control stayed at their written values, and the
  first conversion after the settling cycle read 39 at 111.1 ps with line X at
  24.75 ps and line Y at 21.95 ps a stage (3,293 points, 4.7 CPU minutes).
* loop at tt, ss and ff, whole transistor loop, 30 cycles from the operating
  point at a 2 ps step, presets searched afresh (the table's version was
  raised with the start): lock 15.0, 17.5 and 22.5 ns; code_lag_error_lsb
  1.39, 1.30 and 1.65; model_error_pct 6.32, 3.99 and 4.57; power 0.597,
  0.741 and 0.659 mW; no count or sign error; step fitted to the codes 2.676,
  2.639 and 2.697 ps. Main transients 40,826, 41,820 and 42,772 points in
  66.9, 65.4 and 70.7 CPU minutes. At tt the operating point now converged at
  the DLL search's own 0.40141 V. These runs made the preset table.
* refloss at tt from the new table: ref_lost 3.051 periods after the first
  missing edge, code_lag_error_lsb 1.15 in lock, FINE held at 351, the DCO
  +109 ppm while held (13,594 points, 23.4 CPU minutes). mux at tt: shortest
  CLK_OUT phase 74.74 ps, both switches ended on the selected clock (15,592
  points, 26.5 CPU minutes).
* loop at tt with a 3 ps maximum step on every deck, presets searched at that
  step: lock 15.0 ns, code_lag_error_lsb 1.43, model_error_pct 7.23, no count
  or sign error, 29,345 points in 53.4 CPU minutes (109 ms a point against
  about 95 at 2 ps). At ff the band search's first DCO deck stopped with
  "Timestep too small" on the bypass input, a net behind 2 kOhm, so every
  deck keeps 2 ps.
* model at ss and ff on a copy with the planted trim fault
  (tests/faults/trim_msb_one_fin.patch), side by side at a low load, about 17
  wall minutes: at ff the trim search ended on code 31, cold start raised
  cal_fail (lock_us 8.496, relock_us 2.497, both lower bounds); at ss, whose
  lock trim is 9, the search settled on code 24, which the fault makes nine
  units, and every model row was met (lock_us 3.59 and 3.62, relock_us 0.476).

The filter pipelined in full cycles
-----------------------------------

Single benches run through ``signoff sim signoff/kadra.toml BENCH --corner
C`` while the filter, the logic faults and the flow were built, several at a
time on the 8 cores, so their CPU minutes carry some load. Every whole-loop
run started from the preset table (``preset_cached = 1``).

* loop at tt with the pipelined filter at unity multiplier (858b611, before
  the preset multiplier): lock 17.5 ns, model_error_pct 6.18,
  code_lag_error_lsb 1.42, no count or sign error, 29,353 points in 21.3 CPU
  minutes. The unity multiplier gave G of about 0.19 at tt, 1.3 times the
  plan, which led to the preset multiplier below.
* loop at tt, ss and ff at 6673695, with the preset multiplier (196, 224
  and 256): lock 22.5, 22.5 and 27.5 ns; model_error_pct 4.18, 4.82 and
  5.02; code_lag_error_lsb 1.46, 1.43 and 1.63; power 0.598, 0.742 and 0.660
  mW; no count or sign error. Main transients 29,346, 27,977 and 30,531
  points in 22.2, 20.5 and 24.2 CPU minutes.
* refloss at tt (6673695), ss and ff (d129744): ref_lost 3.05, 3.049 and
  3.051 periods; code_lag_error_lsb 0.73, 0.63 and 1.54; FINE held at the
  preset code in every run (6.4 to 8.5 CPU minutes).
* mux with the first write at the first edge (d129744): 74.5 ps at tt and
  74.47 ps at ss, and at ff the transient stopped with "Timestep too small"
  (doc/notes/mux-write-timing.md). With the first write at the fourth edge
  (3d27876): 74.45, 74.5 and 71.22 ps, both switches ending on the selected
  clock (8.1 to 9.5 CPU minutes).
* model at tt at 528c714: bw_mhz 19.49, peaking_db
  1.437, jitter_ps 1.437, lock_us 2.74, relock_us 0.476, the RTL's
  multiplier 0.738 against 0.754 ideal, 5.0 wall and 8.6 CPU minutes. At ss
  on the merged logic (d129744) the cold start from trim 31 raised cal_fail
  (doc/notes/edge-search-narrow-window.md).
* flow at 7cb76bd (the pipelined filter, before the settle step's trim):
  no routing or antenna violation, setup slack +0.336 ns (slow library) and
  +0.669 ns (fast), hold +0.040 and +0.020 ns, 12,247 cells, 1,431 µm²,
  22.7 wall and 39.8 CPU minutes at two threads (doc/notes/logic-flow.md).
* logic at 7cbd78e: 63 cases, one failed (``r7_untrimmed_13``, listed),
  freqmon_latency_us 0.7525, no false flag. The logic fault's patch on a
  copy gave freqmon_latency_us 5.

Clean-clone run at e7187bf
--------------------------

.ci/run in a clean clone with ../shared beside it and an empty HOME, on a
machine idle before it started: 45.2 minutes (2,710 s) in all, the unit
tests about 1 minute (510 passed), the spec check 37.9 minutes and the two
planted faults 6.7 minutes. The spec check ended open, 35 of 38 items met and
the three others listed in signoff/pending (tdc_inl, logic_bench with
``r7_untrimmed_13``, tdc_ratio_error at ff). The faults check failed: the
logic fault was caught (freqmon_latency), but the trim DAC fault's model
bench stopped at tt and ff without printing lock_cold, because its noise
budget needed the multiplier of an N = 16 start that never locked. 3fa6ad1
mends the bench, and the patched copy then printed lock_cold 8.496 µs at tt
and ff (``signoff sim`` on a copy, model bench only).

Minute at which each bench's run ended, counted from the start of .ci/run:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - dco
     - 4.2
     - 5.7
     - 3.3
   * - model
     - 7.7
     - 9.7
     - 11.1
   * - tdc
     - 16.1
     - 16.8
     - 15.4
   * - refloss
     - 17.4
     - 18.4
     - 23.3
   * - mux
     - 24.4
     - 24.8
     - 26.2
   * - loop
     - 26.9
     - 26.3
     - 30.8
   * - divider
     - 27.2
     - 29.0
     - 29.1
   * - clkmux
     - 27.5
     - 27.6
     - 28.2
   * - logic, reset
     - 19.5, 19.6
     -
     -
   * - flow
     - 38.5
     -
     -

The flow bench ended last, more than seven minutes after the last ngspice
bench, because it is listed after the corner benches and starts only when a
slot frees; it took about 23 wall minutes at two threads in the single runs.

Clean-clone run at 3fa6ad1
--------------------------

The same .ci/run after the model bench's mend: 50.9 minutes (3,054 s) in
all, exit 0, ending in SIGNOFF OPEN. The spec check took 42.5 minutes and
met the same 35 of 38 items, the three others listed in signoff/pending. Both
planted faults were caught in 7.6 minutes: the trim DAC fault by lock_cold
and the frequency monitor's one-sided compare by freqmon_latency.

Clean-clone run at 725c150
--------------------------

.ci/run from a clean clone of 725c150, with ../shared beside it and an empty
HOME: 45.9 minutes (2,752 s) in all, exit 0, ending in SIGNOFF OPEN. The spec
check took 37.9 minutes and met 38 of 41 items, the three others (tdc_inl,
logic_bench and tdc_ratio_error at ff) listed in signoff/pending. Both planted
faults were caught in 7.4 minutes: the trim DAC fault by lock_cold and the
frequency monitor's one-sided compare by freqmon_latency. One loop run of
the TDC gain copy (one ngspice thread) shared the machine for the first 20
minutes. Every whole-loop bench took its presets from the table.

The table gives each bench's CPU minutes (``bench_cpu_minutes``, the bench
process and every child it waited for, so the model bench's workers and the
loop bench's block worker are in), against the CPU budget in the plan, and
its wall minutes and start, from ``tclsh scripts/bench_cost.tcl
build/signoff/kadra/spec``. The flow bench prints no CPU figure; its own
flow_time.txt gives 31.0 CPU minutes (1,762 s user and 97 s system) over
18.2 wall minutes at two threads. Each bench's time-out in signoff/kadra.toml
is at least twice its wall time here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget (CPU min a corner)
     - CPU, tt / ss / ff (min)
     - Wall, tt / ss / ff (min)
     - Started (min)
     - Time-out (min)
   * - loop
     - 35
     - 19.9 / 18.8 / 21.6
     - 22.2 / 20.4 / 22.4
     - 3.7 / 5.4 / 7.4
     - 120
   * - tdc
     - 15
     - 11.4 / 12.3 / 10.9
     - 15.1 / 16.4 / 14.7
     - 0 / 0 / 0
     - 100
   * - model
     - 15
     - 8.5 / 11.0 / 11.0
     - 7.4 / 8.5 / 8.9
     - 0 / 0 / 2.7
     - 46
   * - refloss
     - 13
     - 6.0 / 5.9 / 6.9
     - 7.3 / 6.6 / 7.8
     - 8.5 / 11.6 / 14.7
     - 60
   * - mux
     - 14
     - 7.1 / 7.2 / 7.6
     - 8.0 / 8.2 / 8.7
     - 15.1 / 15.8 / 16.4
     - 60
   * - dco
     - 9
     - 2.6 / 3.8 / 2.0
     - 3.7 / 5.4 / 2.7
     - 0 / 0 / 0
     - 25
   * - divider
     - 8
     - 3.5 / 4.2 / 3.7
     - 3.8 / 4.5 / 3.9
     - 22.5 / 23.1 / 24.0
     - 35
   * - clkmux
     - 2
     - 1.1 / 1.1 / 1.1
     - 1.2 / 1.2 / 1.1
     - 25.1 / 25.8 / 26.0
     - 12
   * - flow (no corner)
     - 15 in all
     - 31.0
     - 18.2
     - 19.7
     - 60
   * - logic, reset (no corner)
     - 4 in all
     - not printed
     - 1.4, 0.1
     - 18.2, 19.6
     - 30, none
   * - faults (two)
     - 40 in all
     - not printed
     - 7.4 in all
     - 37.9
     -

The corner benches took about 189 CPU minutes against the plan's 333 for
the same benches, and the flow 31 against its 15. The tdc_mismatch and
tdc_buffer benches and two faults are still to come. signoff starts the
runs in the order of the first rows that need them, and the locked limits
list the dco, tdc and model rows before the loop's, so the loop started only
as the dco runs ended, and the flow, whose rows come after the logic's, at
minute 19.7. The flow was the last bench to end (minute 37.9), and the
faults ran after it.

The loop bench's model from block measurements
----------------------------------------------

Single benches at 5afb2ad, with the DLL pump's PMOS leakage balance, through
``signoff sim signoff/kadra.toml BENCH --corner C``, the three loop runs and
the three model runs (one model worker each) side by side on the 8 cores.
The loop runs searched their presets afresh, since the key now hashes the
search code, and made the preset table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - model_error_pct, model from the worker's blocks
     - 3.55
     - 6.17
     - 6.19
   * - tdc_gain_error_pct (whole loop's step against the worker's)
     - 2.72
     - 2.72
     - 0.65
   * - Whole loop's step from its codes on their lags (ps)
     - 2.681
     - 2.683
     - 2.745
   * - Worker's static step (ps)
     - 2.7557
     - 2.7579
     - 2.7626
   * - Worker's lag for code 42 (ps)
     - 115.69
     - 115.92
     - 116.43
   * - Code less the worker's code, mean of the first three conversions
     - 0.00
     - 0.00
     - −1.00
   * - Code less the worker's code, mean of the rest
     - −0.82
     - −0.78
     - −0.93
   * - code_lag_error_lsb
     - 1.48
     - 1.40
     - 1.63
   * - lock_ns
     - 22.5
     - 22.5
     - 27.5
   * - DCO gain at the preset codes (fs a fine step)
     - 12.69
     - 10.89
     - 9.79
   * - Main transient, CPU minutes (points)
     - 18.0 (29,358)
     - 16.8 (27,977)
     - 19.6 (30,531)
   * - Worker, ngspice CPU minutes
     - 0.98
     - 1.04
     - 0.95
   * - Bench wall minutes, with the preset search
     - 26.4
     - 29.1
     - 28.4

Every loop row was met at every corner, with no count or sign error. At the
fast corner the first three conversions read one step under the worker's
thresholds and the later ones 0.93 under on average, so the start reads as
the steady loop does (doc/notes/loop-start-charge-kick.md). The model bench
at the same commit met every row at every corner and printed
logic_params_diff_pct 0, 0.163 (the TDC offset) and 0 at tt, ss and ff, in
9.6, 12.8 and 12.8 wall minutes.

The model comparison on a copy with the TDC gain off
----------------------------------------------------

Two runs of the loop bench at tt on patched copies of 88be703, each through
``signoff sim signoff/kadra.toml loop --corner tt`` from the preset table.

* tests/faults/loop_tdc_gain.patch: the whole loop runs line X's trim at code
  2 with the DLL's lock point searched for it (0.32845 V), while the worker
  measures the blocks at the preset trim 16. The loop's codes on their lags
  gave a step of 4.233 ps against the worker's 2.7557 ps, so the loop's TDC
  gain was 0.65 times the model's. ``model_agreement`` failed with 22.26 %
  (at most 20), ``loop_tdc_gain`` with 53.62 % and ``loop_code_lag`` with
  18.88 LSB. Lock took 35 ns at code 43.5. 25.7 CPU minutes in all, the
  main transient 22.5.
* An earlier form of the copy measured the blocks two trim codes below the
  preset with the DLL control held at the preset's lock point. In the
  two-dimensional Vernier a change of tau1 alone bends the thresholds rather
  than scaling them (the worker's INL rose to 1.22 LSB), and their fitted step
  moved only to 2.8627 ps. ``loop_tdc_gain`` failed with 6.36 %, and
  ``model_agreement`` stayed met at 7.42 %.

One-off runs of the model alone at tt (``model::phase_step`` with the blocks
that the loop bench's worker measured at 6676b0e, the TDC step scaled, a
27 ps step) differed from the unscaled model by 19.8 % at 0.77 times the TDC
gain and by 27.1 % at 0.7 times, so a gain error of about 30 % lies at the
edge of ``model_agreement``.
``loop_tdc_gain``, at 5 %, is the finer test of the loop's TDC gain.

DCO phase noise, independent check
----------------------------------

The noise budget turns the DCO's impulse sensitivity and the .noise densities
of its devices into phase noise. We checked that conversion with a transient
in which the devices do make noise. The DCO runs alone at the tt preset (band
58, fine 352) in the budget's own deck (codes through 2 kΩ, the divider's and
the mux's gates as load), with trap and a 1 ps maximum step. Each of its 83
devices gets a current source from drain to source, a seeded ``trrandom``
draw (Gaussian, 2 ps hold, seed 11) scaled by a B source. trnoise was not
used because it does not repeat under a fixed seed.

* The densities come from a copy of each device held at its terminal
  voltages at 64 phases of a noiseless cycle, by .noise at 1 GHz with the
  flicker part taken out. Only white noise is injected.
* The 2 ps hold gives a one-sided density of 2σ²·2 ps, flat to within 1.3 %
  up to the fifth harmonic of 6.4 GHz.
* The stationary run gives every device its mean density over the cycle.
  In the cyclostationary run the density follows the ring's phase, read as
  the angle of the three ring nodes taken as a three-phase set, through a
  pwl() table. The angle was checked to turn one way through the cycle.
* Period jitter is the spread of the periods between rising crossings of
  ring1 at mid-swing over 400 cycles, less the noiseless run's spread in
  quadrature. For white FM noise the budget's phase noise implies
  σ_T² = L(Δf)·Δf²/f0³.

Command ``make noise-check CORNER=tt`` (``tclsh scripts/dco_noise_check.tcl
tt``), run outside CI from the content of commit 47c156d. It also reruns the
budget's noise measurement (model/noise.tcl at a 1 ps step, as the model
bench runs it) at the same codes, and reads the white part of the budget's
phase noise from its inputs.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 6.3936 GHz
     - Period jitter (fs rms)
     - L at 10 MHz (dBc/Hz)
   * - Noise budget, white and flicker
     - 138.3 (implied)
     - −103.01
   * - Noise budget, white part
     - 121.8 (implied)
     - −104.12
   * - Transient, cyclostationary sources
     - 131.2 (129.4 cycle to cycle)
     - −103.47
   * - Budget's ISF with stationary densities
     - 197.3 (implied)
     - −99.93
   * - Transient, stationary sources
     - 214.2 (218.1 cycle to cycle)
     - −99.21
   * - Noiseless run, numerical floor
     - 25.7 (2.8 cycle to cycle)
     -
   * - Budget's own noiseless period spread
     - 30.8 (cycle to cycle)
     -

The estimate holds. The cyclostationary transient lies 0.46 dB below the
budget's −103.01 dBc/Hz and 0.65 dB above its white part, which is what the
transient injects. The stationary run lies 0.72 dB above what the budget's
ISF predicts for the same stationary densities, so the impulse sensitivity,
its units and the weighting agree with direct injection. With 400 periods
the spread itself is known to about 3.5 % (0.3 dB).

The accumulated jitter per root of the length, over 1, 2, 4, 8, 16 and 32
periods, was 131, 134, 137, 147, 164 and 170 fs in the cyclostationary run
and 214, 210, 205, 197, 204 and 180 fs in the stationary one. At 32 periods
a 400-cycle run holds about 12 independent spans, so neither trend is
resolved.

Notes on the figures:

* The check confirms how the budget converts device noise into phase
  noise. It shares the kit's BSIM-CMG noise model with the budget and cannot
  judge it, and the budget's flicker part (1.1 dB at 10 MHz) is not checked.
* The DCO drew 0.236 mW in the noiseless run at band 58, including its
  output buffer and the load gates. With that power the figure of merit is
  −165.4 dB for the budget and −165.9 dB for the transient. The 0.38 mW
  behind the earlier figure of about −163 dB is the dco bench's power in
  band 68, the band nearest 6.4 GHz in that bench.
* At the buffered output the period jitter was 336 fs in the cyclostationary
  run. Taken as the ring's 131 fs plus an independent error on each edge,
  that is about 220 fs rms an edge from the output buffer, against the
  budget's path estimates of 91 fs (buffer and divider) and 85 fs (buffer
  and output chain). This was not pursued. Integrated from 1 to 200 MHz it
  would add about 55 fs to the jitter row.

Run cost at tt: 8.6 ngspice CPU minutes by the logs' analysis times (budget
1.5, noiseless run 0.6, densities 0.1, the two noisy runs 3.1 and 3.3 side by
side) and 12.2 CPU minutes for the whole command, which includes writing the
density files. Wall time 9.1 minutes. At 32 µs a device-point each noisy run
was planned as 7.2 minutes (85 devices, 158,000 points).

The check was run again at c1a9ba4, where the script reads the netlist, finds
its crossings and samples its waveforms with model/noise.tcl's own procedures,
and printed the same figures (−103.47 dBc/Hz at 10 MHz, 8.1 CPU and 8.9 wall
minutes).

Divider bench with the odd moduli
---------------------------------

The divider bench's sequence now slips single periods of N = 13, 17 and 19
into N = 14, 16 and 18, as edge search and TDC gain calibration do, and its
highest-input search runs at N = 17 as well as at N = 14. At N = 14 the
first cell only ever divides by two, while N = 17 makes it divide by three
once an output period with the fourth cell counting. div_fmax_ghz is the
lower of the two searches. We ran the bench at commit aaadb9e through
``signoff sim signoff/kadra.toml divider --corner C``, at tt and ss side by
side, with other runs sharing the machine.

One line buffer under mismatch
------------------------------

The tdc_buffer bench runs the line X buffer that drives tap x9, fed by the
buffer before it and loaded by the next buffer, the tap's four arbiters that
fire at code 42 (latches with Y low), six dummy inputs and the wire load. Each
copy has its own trim DAC from one bias block, at the trim code that the
corner's own line X search finds. Every device of the buffers and loads
carries delvtrand drawn at 10 mV from its seed and its path in the assembled
TDC, and the trim DAC and bias block carry none. Seeds 1 to 100 run as ten
decks of ten copies, with a nominal copy in the first deck. Each corner was
run alone with ``signoff sim signoff/kadra.toml tdc_buffer --corner C`` at
commit 493b749, one ngspice process at a time, while other simulations used
about three of the eight cores.

The loop bench against code 42's lag from its worker
----------------------------------------------------

Single benches at 412b7df through ``signoff sim signoff/kadra.toml loop
--corner C``, tt and ss side by side (at most three ngspice runs between
them). Lock, the initial error and the model comparison now refer to
the worker's code 42 lag, and the worker converts with DIV from the divider's
retiming flop and the mux's inverter on REF, as the loop drives the TDC
(doc/notes/loop-moving-reference.md). The library change moved the preset
key, so both runs searched their presets afresh and found the table's codes
(band 58, fine 352, trim 16, 0.40150 V at tt and band 110, fine 244, trim 9,
0.39799 V at ss).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - div_errors
     - 0
     - 0
   * - div_fmax_ghz (limiting modulus)
     - 22.62 (14)
     - 16.73 (14)
   * - div_fmax_even_ghz at N = 14
     - 22.62
     - 16.73
   * - div_fmax_odd_ghz at N = 17
     - 22.62
     - 16.73
   * - div_power_mw
     - 0.0202
     - 0.0181
   * - fmin_ghz
     - 2.8858
     - 1.7952
   * - fmin_errors
     - 0
     - 0
   * - bench_cpu_minutes
     - 5.30
     - 6.19
   * - Wall minutes
     - 5.3
     - 6.2

Every checked period of the sequence held its modulus in DCO cycles, the
single periods of 13, 17 and 19 included. Both searches passed and failed at
the same tries, so each ends in the bracket 22.62 to 23.36 GHz at tt and
16.73 to 17.46 GHz at ss. A failing try gave one output edge and then
stopped, at either modulus. The power figure moved in its last digit
because the four periods at 16 now follow a slip to 13.

The decks' analysis times were, in ngspice CPU seconds at tt and ss: the
sequence 90.6 and 91.2, the five tries at N = 14 61.2 and 67.9, the five at
N = 17 76.0 and 82.6, the lowest-frequency probe 7.0 and 12.2, and its count
75.1 and 110.1. Both corners stay within the bench's budget of 8 CPU minutes.

A one-off run of the bench's own try deck, with only the stand-in's frequency
and the modulus sources changed (the script was not kept), put a finer grid
inside the brackets. At ss, 16.90 GHz divided at N = 14, 15 and 17, 17.10 GHz
stopped at N = 14 but divided at 15 and 17, and 17.30 GHz stopped at all
three. At tt all three stopped at 22.80 GHz. At this resolution the
divide-by-three does not limit the first cell, and the search at N = 14
stays the lower one.

   * - Corner
     - Trim code
     - Nominal delay, rise / fall (ps)
     - Spread, rise / fall (%)
     - Spread of rise less fall (%)
     - buffer_sigma_pct
   * - tt
     - 16
     - 24.718 / 24.770
     - 13.068 / 10.077
     - 17.874
     - 13.068
   * - ss
     - 9
     - 24.756 / 24.823
     - 8.484 / 6.855
     - 12.010
     - 8.484
   * - ff
     - 18
     - 24.720 / 24.805
     - 18.101 / 13.360
     - 24.153
     - 18.101

The row tdc_buffer_sigma (at most 1.5 %) misses at every corner, as expected
of the starved buffers, and is listed in signoff/pending
(doc/notes/tdc-buffer-mismatch.md). The mean delay over the seeds lies 2.8 %
(tt), 1.6 % (ss) and 4.3 % (ff) above the nominal one on rising edges.

Run cost, from the bench's own figures and the command's time:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim search (runs, CPU s)
     - Seeded decks (CPU s)
     - Bench CPU (min)
     - Wall (min)
   * - tt
     - 4, 39.2
     - 60.7
     - 1.69
     - 1.70
   * - ss
     - 5, 47.2
     - 61.2
     - 1.83
     - 1.84
   * - ff
     - 4, 36.8
     - 62.9
     - 1.68
     - 1.69

The seeded decks take about one core-minute a corner (102 devices a copy,
225 time points a deck), the budget for this bench in KADRA architecture (CPU
budget), and the trim search adds 0.6 to 0.8 minutes. One trim DAC for all ten copies of a deck
would save 14 devices a copy, but with ten copies switching together its
kick cut the nominal delay by 4 % at tt.

   * - lock_ns, against the worker's code 42 lag
     - 22.5
     - 20.0
   * - Worker's lag for code 42 (``block_lag42_ps``)
     - 118.25 ps
     - 118.13 ps
   * - Initial error against it
     - 25.92 ps
     - 26.07 ps
   * - Residual at the last cycle (``residual_ps``)
     - −2.14 ps (−0.78 step)
     - −2.69 ps (−0.98 step)
   * - Mean lag of the last eight cycles, information
     - 116.80 ps (code 41.50)
     - 115.30 ps (code 41.00)
   * - model_error_pct
     - 11.72
     - 7.39
   * - Model's residual at its 30th cycle, against its own code 42 lag
     - −3.26 ps
     - −3.94 ps
   * - REF edge at the TDC, 10 % to 50 %, loop / worker
     - 8.36 / 8.48 ps
     - 8.34 / 8.41 ps
   * - DIV edge at the TDC, 10 % to 50 %, loop / worker
     - 2.09 / 1.56 ps
     - 3.09 / 2.15 ps
   * - Code less the worker's code, first three conversions / the rest
     - +1.00 / +0.04
     - +1.00 / +0.04
   * - code_lag_error_lsb, tdc_gain_error_pct
     - 1.48, 2.72
     - 1.40, 2.71
   * - count_errors, sign_errors
     - 0, 0
     - 0, 0
   * - Main transient, CPU minutes (points)
     - 19.1 (29,358)
     - 18.2 (27,977)
   * - Worker, ngspice CPU minutes
     - 1.27
     - 1.45
   * - bench_cpu_minutes, wall minutes with the preset search
     - 30.13, 27.3
     - 33.63, 30.1

Every loop row was met at both corners. With the worker's inputs matched to
the loop's, the later conversions sit 0.04 step from the worker's thresholds
instead of 0.82 and 0.78 step low, and code 42's lag rose from 115.69 to
118.25 ps at tt and from 115.92 to 118.13 ps at ss, with the step unchanged.
At ss the run ends about a step short of code 42, as the mean of its last
cycles (code 41.00) had hidden. The loop's DIV_CLK edge is 0.5 ps (tt) and 0.9
ps (ss) slower than the worker's, and the later codes show no offset from the
worker's thresholds for it. The first three conversions still read one code
above the later ones against the same thresholds, as they did before (0.00
against −0.82 at tt).

model_error_pct rose from 3.55 to 11.72 % at tt and from 6.17 to 7.39 % at ss.
At tt, taken from their own last cycles, the two responses had hidden a
difference in the tail. Against the fixed references the model undershoots to
−5.06 ps at cycle 19, where the transistors reach only −2.45 ps at cycle 16
and hold code 41, and the largest difference, about 3.1 ps, lies in cycles 19
to 24. The two runs also leave their start differently. Before the first
update the transistors' lag grows by 0.12 to 0.16 ps a cycle, a DCO about 55
ppm slow, while the model, given the preset's +27.5 ppm, loses 0.07 ps a
cycle. The difference is about one fine step. A start frequency off by more
moved the figure the same way before (doc/notes/model-start-frequency.md), and
whether it accounts for this tail was not checked. The recorded run on the
copy with the TDC gain off (above) was judged on the old basis and was not
repeated.

Model bench from line decks, and the calibration bench
-------------------------------------------------------

Single benches through ``signoff sim signoff/kadra.toml BENCH --corner C``
on the shared 8-core machine, which other work loaded with two to four
ngspice runs beside ours. The model bench ran at 52f0f5f (ss and ff) and at
52f0f5f with documentation changes only (tt), each corner alone with its two
workers, before the logic bench's parameter sets were regenerated, so each
missed ``model_logic_params`` against the old sets. The calibration bench ran
one ngspice at a time (``TDC_WORKERS=1``) beside a model run, at tt on
52f0f5f, at ss on 953faec and at ff on 3490976, which differ only in the
model bench's DLL settling.

The model bench now takes the DLL's lock point from the forced search on
the DLL's own deck and the TDC's step and offset from the least-squares line
through the thresholds composed from both line decks and every arbiter's
offset at that point (doc/notes/model-dll-lock-point.md). The old figures
are from the clean-clone run at 725c150.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, old / new
     - ss, old / new
     - ff, old / new
   * - vctrl_lock_v (tdc bench's forced search on the DLL deck 0.4019, 0.3985, 0.3987)
     - 0.4315 / 0.4020
     - 0.4179 / 0.3985
     - 0.5075 / 0.3987
   * - step_ps
     - 2.7584 / 2.7531
     - 2.7597 / 2.7547
     - 2.7617 / 2.7599
   * - tdc_offset_ps (X0 less Y0 before, the fitted line's code 0 now)
     - 0.027 / 1.625
     - 0.108 / 1.698
     - −0.017 / 1.898
   * - tdc_x0_y0_ps at the new lock point
     - 0.060
     - 0.063
     - −0.004
   * - tdc_inl_lsb of the composed thresholds
     - −0.154
     - −0.123
     - 0.299
   * - dll_settle_ns (tdc bench's closed loop 49.2, 66.7, 34.2)
     - 47.50 / 50.00
     - 72.50 / 72.50
     - 22.50 / 32.50
   * - dll_dropout_ps_per_us (tdc bench 0.640, −0.397, 0.086)
     - 0.707 / 0.602
     - 0.176 / −0.366
     - 0.164 / 0.078
   * - bw_mhz, lowest and highest start
     - 19.49 / 19.97
     - 20.01 to 20.29 / 20.05 to 20.49
     - 19.69 to 20.53 / 19.69 to 20.53
   * - peaking_db, worst start
     - 1.437 / 1.428
     - 1.427 / 1.427
     - 1.433 / 1.432
   * - jitter_ps
     - 1.437 / 1.430
     - 1.111 / 1.108
     - 1.645 / 1.645
   * - lock_us, slowest start
     - 2.740 / 2.782
     - 3.502 / 3.505
     - 2.960 / 2.960
   * - relock_us
     - 0.476 / 0.499
     - 0.476 / 0.499
     - 0.476 / 0.499
   * - bench_cpu_minutes
     - 8.46 / 8.89
     - 11.04 / 10.90
     - 11.00 / 10.57
   * - wall minutes (old under the whole sign-off's load)
     - 7.4 / 4.9
     - 8.5 / 5.6
     - 8.9 / 5.5

Every model row met before was met again at every corner. The one worker
that runs the TDC's decks at the lock trim took 130 and 106 ngspice CPU
seconds at tt and ss, against 358 s for the three whole-TDC conversions it
replaces. The bench's CPU is about the same as before because the other jobs
ran beside more of the other work's runs.

The offset moved by 1.6 to 1.9 ps, about 0.6 of a step, because X0 less Y0
left out the arbiters' own offsets. The parameter sets in
tests/cases/logic_params_{tt,ss,ff}.txt were regenerated from these runs'
model_params.txt, the ss and ff dropout rates now from the model bench as
well. The logic bench (``signoff sim signoff/kadra.toml logic``, 1.1 wall
minutes) then failed r7_untrimmed_13 as before and s1_drift_down with a
code offset of 4 steps after a band step (doc/notes/logic-drift-band-step-margin.md).
freqmon_latency (0.7525 µs) and freqmon_quiet (0) were met as before.

The calibration bench measures line X's step at trim codes 0, 8, 16, 24 and
31 and at the code nearest 2.75 ps, and runs the RTL from reset at N = 16 in
the phase-domain model with those steps and the rest of the committed
parameter set for the corner. The planted trim DAC fault ran on a copy of
953faec with tests/faults/trim_msb_one_fin.patch applied and
``make netlist`` rerun.

.. list-table::
   :header-rows: 1

   * - Run
     - cal_trim
     - cal_fail
     - cal_step_error_pct
     - CPU (min)
     - Wall (min)
   * - clean, tt
     - 17
     - 0
     - 1.446
     - 1.31
     - 1.3
   * - clean, ss
     - 9
     - 0
     - 0.353
     - 1.39
     - 1.4
   * - clean, ff
     - 18
     - 0
     - 0.425
     - 1.38
     - 1.4
   * - trim fault, tt
     - 31
     - 1
     - 0.286
     - 1.32
     - 1.3
   * - trim fault, ss
     - 25
     - 0
     - 1.419
     - 1.26
     - 1.3
   * - trim fault, ff
     - 31
     - 1
     - 4.211
     - 1.71
     - 1.7

The clean design met ``calibration_fail`` and ``calibration_step`` at every
corner. The fault missed ``calibration_fail`` at tt and ff, and
``calibration_step`` at ff. At ss the faulty DAC reaches 2.75 ps near code
25 without cal_fail, so the fault is caught at tt and ff only. The fault
entry now reruns about 4.5 CPU minutes over the three corners instead of the
model bench's 30.

The same benches again at a7d8ad8, with the regenerated parameter sets, the
same way, under a heavier load of other work (six other bench runs):

* model at tt, ss and ff: every figure as above, apart from the dropout
  deck's CPU seconds, and ``model_logic_params`` met with 0 % at every
  corner; 8.23, 11.67 and 9.94 CPU minutes, 5.0, 6.5 and 5.2 wall minutes.
* calibration at tt, ss and ff: cal_trim 17, 9 and 18, cal_fail 0 and
  cal_step_error_pct 1.446, 0.353 and 0.425, as with the old sets; 1.11,
  1.37 and 1.45 CPU minutes, 1.2, 1.4 and 1.5 wall minutes.
* calibration on the trim fault's copy of a7d8ad8, rebuilt with
  ``make netlist``: at tt cal_trim 31 with cal_fail (1.38 CPU and 1.4 wall
  minutes), at ff cal_trim 31 with cal_fail and 4.211 % (1.72 and 1.8),
  as before.

TDC thresholds from line decks, and the mismatch bench
------------------------------------------------------

The tdc bench first composed its thresholds from two line decks cut from the
assembled TDC (each line from its input latch to its end stage, with the tap
loads that code 42 gives) and from every arbiter's offset, bisected for all
84 in one deck driven by copies of their own taps' edges. We ran it with
``signoff sim signoff/kadra.toml tdc --corner C`` on the working tree after
62bfd79, at tt and ff, with other runs loading the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - step_ps
     - 2.7560
     - 2.7643
   * - inl_nominal_lsb (row at most 0.3)
     - 0.1042
     - 0.2535
   * - ratio_error_ps (row at most 0.6)
     - 0.0627
     - 1.0336
   * - composition_error_lsb against the last whole-TDC conversion
     - 0.0814
     - 0.1516
   * - bench_cpu_minutes
     - 13.11
     - 13.00

The line decks' taps ran ahead of the conversion's own along the line (0.44
ps at X16 and 0.35 ps at Y9 at tt, 0.73 and 0.48 ps at ff). Loading the
arbiters' outputs with their flop inputs changed nothing, so the difference
comes from what the decks leave out: the other line switching on the shared
bias lines and the arbiters' real states. The tdc_mismatch bench ran in
development at tt, ss and ff with the line decks. The worst INL over the
ones count's transitions was 13.6 LSB at tt and 14.4 LSB at ff (at ss, taken
before the transitions were sorted, 7.0 LSB). Nine seeds at tt and ff ended
their trim search at an end code, two at tt and three at ff drove the DLL to
a rail, and two arbiters at ff were stuck (doc/notes/tdc-line-bias-mismatch.md).
The composition check on seed 1, over the thresholds within four codes of
each conversion's own code, gave 0.174 LSB at tt and 0.215 LSB at ff, so ff
missed the 0.2 LSB row. The benches now take both lines' taps from the first
0.65 ns of one whole-TDC conversion at code 42's nominal lag (33.5 s of
ngspice at ff, against about 14 and 10 s for the two line decks), and the
sign-off run's figures follow in the clean-clone record below. The bench
took 24.7 to 32.1 CPU minutes a corner with two workers, against the
architecture's 20.

Clean-clone run at 9e8e28a
--------------------------

We ran .ci/run once in a clean clone of 9e8e28a with the shared documents
beside it and an empty HOME, on this 8-core machine with nothing else
running. It took 52.1 minutes and exited 0: the spec check took 50.1 minutes
and ended open with 41 of 45 items passed, the four others listed in
signoff/pending (tdc_inl, logic_bench, tdc_ratio_error at ff and
tdc_buffer_sigma). Both planted faults were caught in 1.4 minutes, the trim
DAC fault now on the calibration bench. Every row met in the run at 725c150
is met again. The README's table holds the figures.

The tdc_mismatch bench gave a worst INL of 13.68, 4.61 and 14.49 LSB at tt,
ss and ff, and its composition check 0.163, 0.119 and 0.173 LSB.
doc/tdc_inl_ss.png shows the INL by code over the seeds at ss, made from
this run's inl_by_code.csv by ``make tdc-inl-plot`` (scripts/plot_tdc_inl.py).

CPU minutes are the benches' own bench_cpu_minutes, and wall and start
minutes come from scripts/bench_cost.tcl on the run folder. The flow's CPU is
its own flow_time.txt (user and system).

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget a corner
     - CPU tt / ss / ff
     - Wall tt / ss / ff
     - Started at
   * - loop
     - 35
     - 22.7 / 21.5 / 24.8
     - 25.3 / 22.4 / 25.6
     - 14.3 to 18.7
   * - tdc_mismatch
     - 20
     - 30.8 / 30.1 / 35.3
     - 24.5 / 25.4 / 27.2
     - 0 to 2.3
   * - tdc
     - 15
     - 13.3 / 14.4 / 12.8
     - 19.3 / 21.0 / 18.7
     - 0
   * - model
     - 15
     - 8.2 / 11.7 / 10.2
     - 6.9 / 9.8 / 8.6
     - 3.1 to 10.1
   * - refloss
     - 13
     - 7.4 / 7.0 / 7.4
     - 9.6 / 8.4 / 8.2
     - 19.3 to 24.5
   * - mux
     - 14
     - 7.5 / 7.4 / 8.1
     - 8.2 / 8.2 / 8.9
     - 25.4 to 29.4
   * - dco
     - 9
     - 2.8 / 3.9 / 2.1
     - 3.1 / 4.4 / 2.3
     - 0
   * - divider
     - 8
     - 5.6 / 6.4 / 5.8
     - 6.0 / 6.8 / 6.1
     - 37.0 to 38.1
   * - tdc_buffer
     - 1
     - 1.8 / 2.0 / 1.8
     - 1.8 / 2.1 / 2.0
     - 32.7 to 34.5
   * - calibration
     - (none)
     - 1.1 / 1.2 / 1.4
     - 1.0 / 1.2 / 1.4
     - 35.6 to 36.6
   * - clkmux
     - 2
     - 1.2 / 1.3 / 1.4
     - 1.4 / 1.5 / 1.5
     - 38.3 to 39.7
   * - flow (once)
     - 15
     - 32.2
     - 19.2
     - 30.9
   * - logic and reset (once)
     - 4 together
     - not printed
     - 1.3 and 0.1
     - 29.5 and 30.8

tdc_mismatch misses its budget by half and tdc_buffer by the trim search
(both listed), and the flow takes twice its budget of CPU. The flow, started
at minute 30.9 once the loop benches had freed their slots, ended last. The
tdc bench's wall time includes its closed DLL runs, which wait for one
worker.

Line decks of the full-overdrive TDC, and the two circuit faults
----------------------------------------------------------------

Single benches through ``signoff sim signoff/kadra.toml BENCH --corner C`` on
the full-overdrive TDC of 4e9fc0b, with the tdc_lines bench added and the
calibration bench's line X decks skipping gmin stepping, at a load average
of about 4 from other work. The tdc_lines bench runs its six decks three at
a time at trim code 16. Delays are in ps, margins in % of 8/9 tau1.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tau1 rising / falling
     - 25.239 / 21.609
     - 32.317 / 28.656
     - 20.728 / 16.773
   * - tau2 at vctrl 0 V, rising / falling
     - 22.858 / 19.962
     - 29.347 / 26.414
     - 18.715 / 15.549
   * - tau2 at vctrl vdd, rising / falling
     - 21.877 / 18.949
     - 28.249 / 25.280
     - 17.775 / 14.572
   * - dll_reach_rise_pct
     - 1.885
     - 1.661
     - 1.575
   * - dll_reach_fall_pct
     - 1.348
     - 0.754
     - 2.263
   * - stage_deviation_ps (LSB)
     - 0.800 (0.291)
     - 0.872 (0.317)
     - 0.789 (0.287)
   * - CPU / wall (min)
     - 1.45 / 0.6
     - 1.31 / 0.6
     - 1.83 / 1.0

The largest stage deviation is line Y's first stage on falling edges at the
fast end at every corner. Line X's stages drift steadily along the line on
both edges (24.60 to 25.75 ps rising at tt), from the kick of the TRIM bank
on the trim lines (doc/notes/tdc-trim-line-kick.md). At ff the rising line Y
deck at 0 V failed its operating point by source stepping alone and ran
again with gmin stepping, which the CPU time includes.

The calibration bench took 4.75 CPU minutes at tt with gmin stepping on its
line X decks, whose operating points (18 to 40 s each) cost more than their
transients, and 1.43 without it, with every step equal to four decimals.

.. list-table::
   :header-rows: 1

   * - Run
     - cal_trim
     - cal_fail
     - cal_step_error_pct
     - CPU (min)
   * - clean, tt
     - 17
     - 0
     - 0.758
     - 1.43
   * - clean, ss
     - 30
     - 0
     - 0.276
     - 2.13
   * - clean, ff
     - 9
     - 0
     - 0.688
     - 1.58
   * - top trim bit inverted, tt
     - 31
     - 1
     - 7.495
     - 1.88
   * - top trim bit inverted, ss
     - 31
     - 1
     - 35.848
     - 1.74
   * - top trim bit inverted, ff
     - 25
     - 0
     - 0.694
     - 1.94
   * - top trim bit at 84 fins, tt
     - 4
     - 0
     - 0.619
     - 1.53
   * - top trim bit at 84 fins, ff
     - 0
     - 1
     - 8.636
     - 1.77

At ss one line X deck ran again with gmin stepping. The clean design reaches
2.75 ps at ss only at code 30, one code inside the end that raises cal_fail.

The faults ran on copies of the work tree with their patch applied and
``make netlist`` rerun. With the top trim bit's bank wired to the other line
of its pair (tests/faults/trim_msb_inverted.patch) every trial of the trim
search from code 16 up is too slow at tt and ss, and the search ends on code
31. At ff the calibration needs the slow half of the bank, which the fault
moves to codes 16 to 31, so it is caught at tt and ss only. A top bit drawn
at 84 fins in place of 168, on both nodes of both buffers, was tried first
and not kept: the bank's off devices still load the nodes, so codes 8 and 16
gave the same step and the search went round it, to code 4 with a right
step at tt. It raised cal_fail only at ff, where code 0 reached 2.51 ps.

With line Y's second inverter drawn at line X's strength
(tests/faults/line_y_inverter_x_strength.patch) line Y ran 4 to 5 % slow, and
tdc_lines gave dll_reach_rise_pct -2.426, -3.523 and -1.092 and
dll_reach_fall_pct -2.826, -3.308 and -1.954 at tt, ss and ff (1.18, 1.10
and 0.95 CPU minutes), so the fault is caught at every corner.

The full-overdrive TDC at its final sizes, single benches
---------------------------------------------------------

Single benches through ``signoff sim signoff/kadra.toml BENCH --corner C``
on the TDC with line X buffers of 25 fins a device, line Y buffers of 28,
both tap-0 drivers one 27-fin cell, TRIM bank weights 10, 22, 44, 88 and 176
fins and 4 pF across each trim line pair (TDC 2,374 devices in the tdc
bench's conversion deck, macro 2,561). The runs shared the machine with one
another, 6 to 9 threads on its 8 cores, so their CPU minutes run up to about
1.3 times an idle machine's. Each figure names the commit of its run.

.. list-table::
   :header-rows: 1

   * - Figure (bench, commit tt / ss / ff)
     - tt
     - ss
     - ff
   * - tdc: trim code (b87d61c / 8367420 / 787bc19)
     - 16
     - 30
     - 4
   * - tdc: step, ps
     - 2.7281
     - 2.7377
     - 2.7325
   * - tdc: range, ps
     - 226.43
     - 227.23
     - 226.79
   * - tdc: INL with no mismatch, LSB (at most 0.3)
     - 0.290
     - 0.307
     - 0.519
   * - tdc: rising-edge ratio error, ps (at most 0.6)
     - 1.362
     - 1.675
     - 2.548
   * - tdc: control kick, mV (at most 2)
     - 1.722
     - 1.550
     - 3.213
   * - tdc: edge share, % (at most 10)
     - 3.87
     - 3.86
     - 8.87
   * - tdc: DLL settling from the fast / slow rail, ns
     - 19.2 / 29.4
     - 14.2 / 24.4
     - 16.7 / 19.4
   * - tdc: closed against forced lock point, LSB
     - 0.115
     - 0.152
     - 0.134
   * - tdc: code 42 after a 1 µs dropout, LSB
     - 0.056
     - 1.269
     - 0.026
   * - tdc: reset margin, ns
     - 0.400
     - 0.174
     - 0.562
   * - tdc: CPU minutes
     - 35.3 (keep 3)
     - 26.2
     - 25.6
   * - tdc_lines: reach rising / falling, % (16238ed / b87d61c / b87d61c)
     - 1.461 / 1.613
     - 0.802 / 0.946
     - 2.373 / 2.590
   * - tdc_lines: stage deviation, LSB
     - 0.143
     - 0.169
     - 0.125
   * - tdc_lines: CPU minutes
     - 1.82
     - 2.52
     - 1.94
   * - tdc_buffer: spread, % (720bc63 / b87d61c / b87d61c)
     - 0.670
     - 0.733
     - 1.064
   * - tdc_buffer: CPU minutes
     - 1.71
     - 2.74
     - 3.11
   * - tdc_mismatch: worst INL over 10 seeds, LSB (720bc63 / 8367420 / 787bc19)
     - 1.271
     - 1.458
     - 1.215
   * - tdc_mismatch: arbiter offset spread, ps
     - 0.452
     - 0.626
     - 0.371
   * - tdc_mismatch: worst step, ps / least range, ps
     - 2.750 / 225.32
     - 2.762 / 226.24
     - 2.756 / 225.31
   * - tdc_mismatch: seeds at an end trim code / at a DLL rail
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - tdc_mismatch: composition error, LSB / decision misses
     - 0.098 / 0 of 9
     - 0.050 / 0 of 6
     - 0.386 / 0 of 6
   * - tdc_mismatch: CPU minutes
     - 24.6
     - 24.3
     - 18.6
   * - calibration: trim / step error, % (8367420 / 8367420 / 8367420)
     - 16 / 0.53
     - 29 / 2.04
     - 4 / 0.44
   * - model: CPU minutes (6129546 / 8367420 / 8367420)
     - 17.8
     - 20.8
     - 19.6
   * - loop: preset trim / vctrl, V (0c266e8)
     - 16 / 0.4363
     - 30 / 0.4235
     - 4 / 0.4119
   * - loop: main transient, time points / CPU minutes
     - 29,332 / 41.2
     - 27,987 / 36.7
     - 30,679 / 42.7
   * - loop: lock, ns
     - 22.5
     - not locked (12 of the last 16 cycles in the window)
     - not locked (1 of 16)

The tt run of tdc_mismatch placed its nine check conversions about each
arbiter's own threshold from a first conversion there; the later runs place
six about the composed thresholds, as the bench does now. Under mismatch
the seeds' DLLs lock with falling-edge errors of −6.7 to +1.9 ps, from the
detector and pump's own offsets, and their rising-edge ratio errors reach
6.2, 6.7 and 6.4 ps at tt, ss and ff. At ff the composition check found
0.386 LSB between the thresholds composed from the seed's taps run and
those of a conversion's own taps, against 0.2.

The whole loop at tt locked in 22.5 ns and drew 0.839 mW; its model
comparison gave 5.6 %, its captured code 0.56 LSB from its lag and its TDC
step 0.34 % from the worker's. At ss and ff it came down from code 52 to 41
by cycle 14 and sat there (ff: 40 from cycle 25) with FINE back at the
preset's, 1.7 to 2.2 steps below the worker's lag of code 42, so the bench
stopped at its lock check. In the loop the DLL's control settled 7.5, 16.5
and 12 mV below the preset's forced lock point, as the tdc bench's closed
runs do (9.5 and 13 mV at tt and ss).

The logic bench at 787bc19, with the parameter sets of these model runs,
failed r7_untrimmed_7 (the trim ends at code 0 with cal_fail) and
s1_drift_down (3 steps against 2), and passed r7_untrimmed_13. On a patched
copy at 8367420 the trim fault (top bit inverted) ended the calibration on
code 31 with cal_fail at tt.
