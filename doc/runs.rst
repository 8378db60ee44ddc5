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

Block benches
-------------

Wall time of each bench in ``signoff run signoff/kadra.toml`` from a clean
clone through .ci/run, one ngspice thread a run, with the benches of all three
corners sharing 8 cores (up to nine single-thread runs at once while the loop
bench's two workers ran). The figures themselves are in the README's table.
The earlier run is the first CI run, with the loop bench's older start. Each
bench's time-out in signoff/kadra.toml is at least twice its longest wall time
in the clean-clone run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Earlier run, tt / ss / ff (min)
     - Clean-clone run, tt / ss / ff (min)
     - Time-out (min)
   * - dco
     - 6 / 9 / 5
     - 12.0 / 18.0 / 9.4
     - 40
   * - tdc
     - 20 / 23 / 24
     - 35.9 / 42.0 / 44.4
     - 90
   * - divider
     - 6 / 5 / 5
     - 11.5 / 11.5 / 11.2
     - 25
   * - clkmux
     - 2 / 2 / 2
     - 5.3 / 5.2 / 4.9
     - 15
   * - loop
     - 46 (main transient) / fails / fails
     - 62.2 / fails / fails
     - 125

The loop bench's 62.2 minutes at tt break down as 11 minutes for the band
search and the DLL's lock-point search side by side, 1 minute for the
operating point, 4 minutes for the run that places REF and 46 minutes for the
main transient (46.1 CPU minutes, 42,119 time points). The whole .ci/run took
62.5 minutes of wall time and 270 CPU minutes. Its loop figures equal those
of the ``signoff sim`` run below to the printed digit. The loop's time-out of
125 minutes lies beyond CI's own limit of 120 minutes, which therefore ends a
hung loop run first.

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
specification lets two shorter runs stand in for it at ss and ff; those runs
are not built yet.
